# foysm-biquad

foysm-biquad is a programmable second-order band-pass channel for a hearing-aid
filter bank on SKY130, built with the switched-MOSFET (SM) sampled-data
technique. Its centre frequency is 250 Hz x (code + 1), from 250 Hz to 8 kHz at
Q = 2, set by a 5-bit code. Signals are currents of up to 5 uA peak, in and out,
at unity pass-band gain. The channel is transistor-level IP: hand-written SPICE
blocks, an xschem top, ngspice testbenches and Tcl measurements.

This is the first cut of the whole channel at the typical corner. Corners,
mismatch, the drawn core, the real-number model and the calibration logic are
not done yet; everything that is missed or not built is listed in
`signoff/pending`.

## How it works

```
             code[4:0] ──> code_drive (forced to 31 by cal_en) ──> all four ladders
iin ─┬─[shunt, 10 units]──> vx
     └─[input ladder, k(code+1)/32]─────────────> A1 (samples in phase 1) <────────────┐
                                                  │  ^    └─ unity copy ──> iout      │
                                       B1 (ph. 2) <┘  │                               │
                                       damping ladder on B1's own node (k/2)          │
                            A1 held ─[forward ladder]─> A2 (samples in phase 2)       │
                                                        │  ^                          │
                                              B2 (ph. 1)<┘  └─ B2 ─[feedback ladder]───┘
bias: constant-gm reference, vg rail, Vx divider, eight 2 uA sinks; vx buffer drives vx
calibration: cal_en sends iout into an auto-zeroed transimpedance stage and a StrongARM comparator
```

Every signal node is a virtual ground at Vx (about 0.17 V), so every switch
works at a low, nearly constant voltage. A memory is a switched current mirror:
an nMOS in triode with its gate on the rail vg carries the current that enters
the memory's node, an amplifier holds that node at vx, and the voltage that the
amplifier needs is taken on a 20 pF hold capacitor. While holding, the same
amplifier follows the hold capacitor through a second input pair, and copies of
the input device deliver the negative of the stored current.

Each integrator is a pair of memories, A and B. B copies A's held output in the
other phase and gives it back, so A accumulates. Integrator 2 is clocked the
other way round from integrator 1, so the loop closes with one net inversion:

    s1(n+1) = s1(n)/(1 + alpha/Q) + alpha*(a*x(n) + s2(n))
    s2(n+1) = s2(n) - alpha*s1(n+1)

The coefficient alpha = k (code + 1)/32 comes from MOSFET-only R-2R ladders and
the ratio k = 0.194 of a ladder unit (w=1.12, l=10.3) to the memory device
(w=5.6, l=10), so the centre frequency is linear in the code and depends on no
capacitor. The input ladder is driven by a current and shares it with a shunt
leg of ten units, which sets the input coefficient a = 0.468.

## Views

| View | File |
|---|---|
| Channel top (schematic) | `xschem/channel.sch`, netlisted to `build/channel.spice` by `scripts/netlist.sh` |
| Block symbols | `xschem/*.sym` |
| Bias generator | `cells/bias.spice` |
| Amplifier (vx buffer, calibration stage) | `cells/ota.spice` |
| Memory amplifier with sampling and hold pairs | `cells/mota.spice` |
| Memories and integrators | `cells/integrator.spice` |
| R-2R current divider | `cells/divider.spice` |
| Code bit drivers | `cells/code_drive.spice` |
| StrongARM comparator | `cells/comparator.spice` |
| Trim current DAC | `cells/trim_dac.spice` |
| Testbenches | `benches/*.sp` |
| Measurements | `scripts/*.tcl`, tested by `tests/run.tcl` |
| Sign-off configuration | `signoff/biquad.toml`, limits in `signoff/biquad.limits.toml` |
| Design review and notes | `doc/design_review.rst`, `doc/notes/` |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.4 to 1.8 V |
| iin | in | signal current, 5 uA peak full scale, sampled in phase 1 |
| iout | out | band-pass current, valid at the end of phase 2, into a virtual ground at vx |
| vx | out | reference for the next stage's virtual ground (the buffered vx) |
| phi1, phi2 | in | non-overlapping 256 kHz phases |
| phi1e | in | copy of phi1 that falls 30 ns earlier; it opens the hold switches of the phase-1 memories first |
| code[4:0] | in | centre frequency 250 Hz x (code + 1) |
| trim[4:0] | in | output offset trim, offset binary, 50 nA a step, 16 is zero |
| cal_en | in | powers the calibration stage, routes iout into it, holds iin at vx and forces the code to 31 |
| comp_clk, comp_out | in, out | comparator strobe and decision |
| tst | in | sends the resonator feedback and damping ladders to vx for the coefficient benches |

## Results

All figures come from the schematic (SPICE blocks and the netlisted xschem top,
no layout), from one `signoff run signoff/biquad.toml` over the three corners of
the specification: tt (1.6 V, 27 C), ss_cold (1.4 V, 0 C, passives high) and
ff_hot (1.8 V, 70 C, passives low). The dynamic range is an estimate from .noise
with sampled kT/C folding. Items marked missed or not built stand in
`signoff/pending`.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Pass-band gain at 8 kHz, code 31 (bench bandpass) | -1 to +1 dB | +0.19 dB | -1.65 dB at ss_cold | met at tt, missed at ss_cold |
| Gain at 2 kHz, code 31 (bench bandpass) | -20 to -15 dB | -15.89 dB | -14.93 dB at ss_cold | met at tt, missed at ss_cold |
| THD, 8 kHz at 70 % of full scale (bench thd) | at most -46 dB | -60.3 dB | -33.5 dB at ss_cold | missed at ss_cold |
| Supply ripple at the output (bench psr) | at most -40 dBFS | -48.1 dBFS | -41.9 dBFS at ss_cold | met |
| Supply current (bench idd) | at most 160 uA at tt | 143.5 uA | | met |
| Phase margin, every amplifier loop (bench loop) | at least 60 deg | | 68.0 deg at ss_cold | met |
| Gain margin, every amplifier loop (bench loop) | at least 10 dB | 10.7 dB | 10.7 dB at tt | met |
| Reference start-up (bench startup) | at most 100 us | 5.75 us | 6.55 us at ss_cold | met |
| Integrator coefficients at codes 0, 15, 31 (benches coef_c0, coef_c15, coef_c31) | within 3 % | -3.8 % to +25.8 % | far off at ss_cold and ff_hot | missed |
| Dynamic range, estimate (bench noise) | at least 60 dB | 36.9 dB | 36.2 dB at ff_hot | missed |
| Centre frequency at code 11, pole-pair fit (bench impulse_c11, the project's own row) | within 5 % | -10.6 % | -10.6 % at tt | missed |
| Centre frequency at all codes, model agreement, trimmed offset, logic and flow | | | | not built |

![iout samples of the bandpass bench](doc/bandpass_tt.png)

The 128 samples of iout that the bandpass bench analyses, at tt, from the
schematic in the same signoff run. The 8 kHz tone passes at unity gain and the
2 kHz tone, at -15.9 dB, makes the slow swell of the envelope. The plot is made
by `scripts/plot.tcl` (gnuplot) from the run's `wave.txt`.

The calibration read-out was run at tt by `make readout` (`runs/readout_tt.txt`):
with the stage auto-zeroed, a test current of 25 nA, half a trim step, gives 10 mV
at the comparator input and the comparator decides its sign right in both
directions. A 300-period transient at code 0 after a kick (`make code0`,
`runs/code0_tt.txt`) stays bounded, with the ringing falling to 0.43 of its first
amplitude, but its untrimmed output sits near -4.5 uA: an offset at the input of
integrator 2 is multiplied by 1/alpha, 163 at code 0.

## Sign-off

The project needs the sign-off tool `signoff` on the path (with ngspice, xschem
and the sky130A PDK under `PDK_ROOT`). Only a run that ends in `SIGNOFF PASS`
is signed off. While rows are missed or parts are not built, `signoff run`
ends in `SIGNOFF OPEN` and every open item stands in `signoff/pending` with its
figure or reason.

On a fresh machine of this kind:

    git clone <this repository> foysm-biquad && cd foysm-biquad
    bash .ci/run

`.ci/run` installs what the distribution provides, netlists the top, runs the
measurement tests (`make test`), runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

| Target | What it does |
|---|---|
| `make sim CORNER=tt` | bandpass and thd benches at one corner, printing the figures |
| `make psr` | the supply-ripple bench at the three corners |
| `make test` | measurement tests, sign-off of every configuration, the pending list |
| `make layout`, `make cal SEEDS=20`, `make model` | not built yet, they stop with a message |
