Steering switch drop made each copy short
=========================================

With the copies of a memory routed through 1 um steering switches (about 600 ohm),
the held current of 3 uA dropped 1.8 mV across the switch. The copy device then saw
its far terminal 1.8 mV above the virtual ground while the input device of the
memory saw none, and each transfer lost 3.6 %, which showed up as a leak of about
20 % a period in the open-loop step of integrator 1.

The steering switches are now 4 um wide (about 150 ohm), and the input device of
every memory reaches its node through an always-on switch of the same size, so the
input device and every copy see the same drop and the mirror stays exact.
