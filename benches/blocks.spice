* hierarchical blocks of the channel above the listed leaf cells
.include ../cells/inverter.spice
.include ../cells/nor2.spice
.include ../cells/delay.spice
.include ../cells/steer.spice
.include ../cells/pair.spice
.include ../cells/int1.spice
