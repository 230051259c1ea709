Class-AB bias stacks collapse at 1.4 V and 0 C
==============================================

The floating class-AB control of the amplifiers needs two pMOS gate-source voltages
below vdd for its pMOS bias and two nMOS gate-source voltages above ground for its
nMOS bias. At ss with 1.4 V and 0 C the pMOS stack of the sampling amplifier left 36 mV
across its sink (0.40 uA instead of 2 uA) and the output stage ran at 1.4 uA in its pMOS
and 4.0 uA in its nMOS (``.op`` of the loop bench at ss_cold). The memory loops settled
slowly: the core's transfer at ss_cold was still moving by 0.4 % at the end of its phase.

Every amplifier (``ota``, ``mota``, ``fota``) now has a class-A output: the pMOS source
mirrors the 2 uA bias diode six times (12 uA) and the folded cascode drives the nMOS
output device directly. The output sources up to 12 uA, enough for two copies and a
ladder at full scale, and sinks far more. The bias stacks and the floating devices are
gone, so the supply current barely changes.

After the change, every loop of the loop bench has at least 61.9 degrees of phase margin
and 11.6 dB of gain margin at tt, ss_cold and ff_hot (schematic,
``signoff sim signoff/biquad.toml loop``).
