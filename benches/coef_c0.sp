* integrator coefficients at code 0, loop opened by tst
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include zero.spice
.include load.spice
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 step=4u
.include coef.spice
