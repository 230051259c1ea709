Source current of the sampling amplifier
========================================

The memory device is a triode device between the sampling node (at vx) and the memory
node v, so its current reverses when v rises above vx. The sampling amplifier then sources
that current into v through its output switch while it slews the hold capacitor, and its
class-A output can source no more than the current of its pmos source. With 12 uA the
sampling amplifier clipped on the peaks of the 8 kHz tone at 70 % of full scale, and at
ss_cold, where the states are read against a lower bias, on most of the tone. The same
limit held a memory at the top of its range once a start-up state had driven it there
(see the note on the extracted core in the channel).

The source of the sampling amplifier (``mota``) is now 24 uA. The hold amplifier keeps
12 uA, because a wider source there changed nothing at ss_cold.

=============================================  ==========  =============  ==============  ========
Variant (schematic, tt unless named)           thd tt      thd ss_cold    gain ss_cold    idd tt
=============================================  ==========  =============  ==============  ========
12 uA in both amplifiers (commit 9625547)      -44.4 dB    -24.8 dB       -1.36 dB        147.9 uA
24 uA in both amplifiers                       -53.6 dB    -38.9 dB       +0.17 dB        192.8 uA
24 uA in the hold amplifier only                           -25.3 dB
24 uA in the sampling amplifier only           -50.7 dB    -32.5 dB       -0.52 dB        170.3 uA
24 uA sampling, 8 uA hold                                  -23.2 dB                       162.9 uA
=============================================  ==========  =============  ==============  ========

The figures are single runs of ``signoff sim signoff/biquad.toml BENCH --corner CORNER``
on the schematic of commit 4e2e8bf with the change named. The supply current is now
above its row. The four memory amplifiers each keep their own bias branches (about 6 uA
each), and sharing them is the lever left for it.
