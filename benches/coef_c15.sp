* integrator coefficients at code 15, loop opened by tst
.include ../build/channel.spice
.include blocks.spice
.include clocks.spice
.include zero.spice
.include load.spice
.param bit0=1 bit1=1 bit2=1 bit3=1 bit4=0 step=0.4u
.include coef.spice
