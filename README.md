# hackle

hackle is a hard macro on SKY130 that digitises the slow diagnostic signals of an optical transceiver. It is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator clocked at 2.56 MS/s for a 10 kHz band. The quantizer is a CMOS Schmitt trigger with dynamic hysteresis: after each decision it ignores disturbance on its input and on the rails, which it shares with SerDes logic, for a lock window of about 15% of the clock period, and it still keeps a single threshold. A sinc3 decimator on chip turns the bitstream into 16-bit words at 20 or 10 kS/s, and a channel sequencer tags each word with the channel it converted (laser bias, received power, temperature or zero), one channel at a time or in a scan, through an input multiplexer of bootstrapped switches in front of the first integrator.

```
 VIN0P/N (laser bias) ───┐ MUX: a bootstrapped
 VIN1P/N (received power)┤ switch a channel
 VIN2P/N (temperature) ──┤ and side, ──► INT1 ─────────────► INT2 ─────────────► QUANT ───────────────────┬────► DATA
 VCM (zero) ─────────────┘ sel AND ph1   OTA1, SC-CMFB,      OTA2, SC-CMFB,      preamp ► DH Schmitt ► DFF │
                             ▲ sel[3:0]  bootstrapped in,    DAC switches              │                   ▼
                             (from SEQ)  DAC switches                                  │              DEC (sinc3, R = 128 or 256) ──► WORD[15:0]
                                             ▲                   ▲                     │                   ▲                          WORD_VALID, OVR
                                             └───── d / db ──────┴─────────────────────┘                   │ clear, R
 CLK ──► CLKGEN (gating, ph1 ph1e ph2 ph2e)                                                                │
 BIAS (beta multiplier, start-up, PD)                                                                      │
 PD, SEL[1:0], SCAN, OSR ──► SEQ: bias_en, clk_en, int_rst, sel[3:0] ──────────────────────────────────────┴────► VALID, CH[1:0]
 SEQ and DEC form hackle_digital (SystemVerilog on sky130_fd_sc_hd), co-simulated with the transistors
```

## Results

Every figure below comes from one whole sign-off run: .ci/run on a clean clone of 5eedf29 under /tmp/ci4/Clean_Clone, a folder whose path holds capital letters, with an empty HOME, made on 2026-12-27 (`make test`, which runs signoff/hackle.toml and signoff/hackle_int1.toml at once), whose verdict was SIGNOFF PASS for both. The commits after it change documents and signoff/pending, none of which changes what a check simulates or judges, and one helper of the model benches, model/characterise.py's at_once, which now waits for every run before it raises a failure. A second clean-clone run, of 5e51a8d, gave every figure, every fault's figure and every convert bitstream the same, with SIGNOFF PASS for both configurations. Every figure is the same to the printed digit as in the earlier clean-clone run of 59fabe7, whose circuits and benches these are. The first integrator, hackle_int1, is drawn. Every bench of signoff/hackle.toml that holds it simulates Magic's extraction of its layout with each device's fingers merged back into one instance (`m` and `mult`) by layout/merge_fingers.py, a netlist that `make merged` builds and that is never committed; signoff checks that it matches the schematic and holds at least half of Magic's capacitance. signoff/hackle_int1.toml simulates Magic's own netlist, one device a finger. Every other block, the input multiplexer among them, is still its schematic with estimated wire loads, and every conversion passes through the multiplexer: convert's channel follows its input (-0.5 on channel 0, 0 on channel 3, +0.5 on channel 1, +0.25 on channel 2), with the other channels at the opposite level. Each figure is the worst over the corners that the row names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C), with four fixed-seed mismatch samples for dc_transfer. doc/datasheet.md gives the corner of each figure and what the model carries.

| row | limit | worst figure | source | bench |
|---|---|---|---|---|
| function_tt, function: error at +0.25 of full scale, channel 2 | at most 0.02 of full scale | 0.0019 (tt), 0.0019 (tt and ss_cold) | extracted int1 | convert |
| dc_transfer: error at -0.5, 0 and +0.5 (channels 0, 3 and 1), with mismatch | at most 0.02 of full scale | 0.0038 (ss_cold and ff_hot, +0.5, sample 2) | extracted int1 | convert |
| wakeup: power-down release to VALID | at most 20 us | 19.53 us | extracted int1 | convert |
| active_power: analog supply while converting, tt | at most 0.55 mW | 0.327 mW | extracted int1 | convert |
| powerdown_current: analog supply in power-down, ff_hot | at most 1 uA | 0.019 uA | extracted int1 | powerdown |
| int1_pm_dm, int1_pm_cm: first integrator, ph2 | at least 55 deg | 76.5, 77.9 deg | extracted int1 | int1_loop |
| int1_pm_dm on the drawn cell alone (hackle_int1.toml) | at least 55 deg | 76.5 deg | extracted int1 | int1_loop |
| int2_pm_dm, int2_pm_cm: second integrator, ph2 | at least 45 deg | 88.2, 86.4 deg | schematic | int2_loop |
| int1_pm_hold, int2_pm_hold: worst margin in ph1 | at least 55 and 45 deg | 72.6, 71.5 deg | extracted int1, schematic | int1_loop, int2_loop |
| bias_startup: bias at 90% of its current | at most 5 us | 0.042 us | schematic | bias_startup |
| bounce: extra transitions after a 150 mV rail bounce inside the lock window | 0 | 0 | schematic | bounce |
| single_threshold: missed reverse steps after the window | 0 | 0 | schematic | bounce |
| lock_window | 25 to 150 ns | 36.0 (ff_hot) to 120.2 ns (ss_cold) | schematic | bounce |
| phase_gap, phase_gap_21: non-overlap of ph1 and ph2 | at least 2.5 ns | 3.02, 2.95 ns | schematic | clkgen |
| sndr: -6 dBFS 1 kHz sine | at least 72 dB | 82.1 dB (ff_hot) | model, noise estimated from .noise | model |
| sndr_stretch, stretch, and the project's model_sndr | at least 80 dB | 82.1 dB, met at every corner | model | model |
| sine_tone: largest in-band tone of that sine | at most -92 dBFS | -97.7 dBFS (tt) | model | model |
| ripple_stretch, stretch: in-band tone for 20 mVpp 5 kHz on VDDA | at most -66 dBFS | -98.7 dBFS (ff_hot) | model | model |
| model_agreement: DC transfer, model against transistors | at most 0.01 of full scale | 0.0038 (ss_cold, -0.5) | model, extracted int1 | agreement |
| int1 budgets: margins, slew, noise, common mode at release, power, power-down current | 65 deg, 10.4 V/us at ss_cold, 10 uV, 5 mV at ss_cold, 0.35 mW, 0.1 uA | 76.5 deg, 12.5 V/us, 8.7 uV, -3.5 mV, 0.327 mW, 0.019 uA | extracted int1, model | int1_loop, model, int_step, convert, powerdown |
| word_sndr, word_sndr_256: words of that sine through the RTL decimator, R = 128 and 256 | at least 72 dB | 85.9, 90.0 dB | model and RTL | model |
| word_gain: word SNDR at R = 128 less the bitstream's | at least 0 dB | 2.8 dB (ss_cold) | model and RTL | model |
| word_tt, word_tt_exact, word_tt_channel: first word after PD release, +0.25, tt | within 0.02; exactly the sinc3 of its bits; channel 2 | -0.0020 (word 8127); 0; 2 | extracted int1, RTL co-simulated | convert |
| crosstalk: a 0.5 full-scale step on an unselected channel, change of the selected channel's sampled value | at most 0.001 of full scale | 1.8e-8 (ff_hot) | extracted int1, schematic multiplexer | crosstalk |
| mux_ron: multiplexer switch and int1's switch in series, fully on, 0.5 to 1.3 V | at most 1 kohm | 0.442 kohm (ss_cold, 1.3 V); 0.896 kohm over the 13 crossings (doc/crossings.md) | extracted int1, schematic multiplexer | crosstalk |
| channel_change, channel_change_us: -0.5 on channel 0, SEL to channel 1 at +0.5 mid-conversion | at most 0.02 of full scale; at most 20.32 us | 0.0024 (tt and ss_cold); 19.73 us | extracted int1, RTL co-simulated | scan |
| logic_bench, logic_reset: hackle_digital's bench around the model, reset test | 0 | 0 of 216890 checks, 0 of 140 outputs | logic simulation in Icarus | logic |
| flow_violations, flow_setup_slack, flow_hold_slack: routed hackle_digital | 0, at least 0 ns | 0, 155.86 ns, 0.220 ns | OpenROAD flow, slow and fast with 5% derate | flow |
| digital_area, digital_power: hackle_digital's die and VDDD power at typical | at most 0.04 mm2, 50 uW | 0.0324 mm2, 18.6 uW | OpenROAD flow | flow |

signoff's table labels the rows of the models configuration "met on the schematic" even where a bench holds the drawn cell. The run folders show that hackle_int1 is the merged extraction in every bench of that configuration. In hackle_int1.toml, DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass. All seven planted faults are caught: mim_unit fails LVS, bias_startup_dead fails bias_startup, dh_even_chain fails single_threshold, reset_count fails logic_bench (457 failures), dec_width (decimator registers sized for R = 128 only) fails logic_bench through its R = 256 words (44 failures), dh_delay_cap (a DH delay capacitor about ten times too large) fails sndr at ss_cold (66.3 dB), and mux_gate (the multiplexer's gating ignoring sel, so that every channel's bootstrap runs on ph1) fails crosstalk at every corner (0.024 to 0.027 of full scale).

### The first integrator redesigned for margin

OTA1 now runs each fold branch at 25 uA, about 2.5 times its former current, with long sinks and tops for 1/f noise, a 250/2 input pair, and half of its tail on the CMFB control node, so that the CMFB adds no differential noise. The second integrator's bias mirrors are twice as long. Before is commit 6e2c5b5, run in a copy of that tree with `signoff sim` of the model (with its sine's tone printed as now), int1_loop and int_step benches at each corner, on its merged extraction, and the power and power-down figures of the clean-clone run of 3b645d8, whose circuits are the same. After is the clean-clone run of 8014d68, before the clock generator lost two drivers that reached no device; in the run above every figure of this table is the same except active power, 0.327 mW. doc/notes.md (Integrators) gives the design and the .noise contributions of each device.

| figure | corner | before | after |
|---|---|---|---|
| OTA1 slew, model_step | tt / ss_cold / ff_hot | 9.9 / 5.2 / 15.6 V/us | 19.9 / 12.5 / 29.9 V/us |
| int1 kick when ph2 closes, of the step | tt / ss_cold / ff_hot | 1.91 / 1.74 / 1.84 | 1.04 / 1.00 / 0.94 |
| OTA1 in-band noise, 39 Hz to 10 kHz (.noise, estimate) | tt / ss_cold / ff_hot | 25.8 / 24.0 / 27.3 uV | 8.0 / 7.5 / 8.7 uV |
| model SNDR, -6 dBFS 1 kHz | tt / ss_cold / ff_hot | 79.5 / 75.8 / 78.8 dB | 83.0 / 83.7 / 82.1 dB |
| largest in-band tone of that sine, model | tt / ss_cold / ff_hot | -97.8 / -83.9 / -94.6 dBFS | -97.7 / -100.7 / -98.3 dBFS |
| int1 differential margin, ph2 | tt / ss_cold / ff_hot | 85.1 / 87.3 / 84.5 deg | 76.9 / 78.3 / 76.5 deg |
| int1 common-mode margin, ph2 | tt / ss_cold / ff_hot | 94.2 / 86.8 / 94.3 deg | 83.3 / 77.9 / 83.6 deg |
| int1 worst margin, ph1 | tt / ss_cold / ff_hot | 79.3 / 83.3 / 79.2 deg | 72.6 / 73.8 / 72.8 deg |
| int1 output common mode at reset release (int_step) | ss_cold | +5.9 mV | -3.5 mV |
| active power | tt | 0.210 mW | 0.329 mW |
| power-down current | ff_hot | 0.016 uA | 0.019 uA |

At the crossing where int1 gets the least bias (ff, -40 C, 1.98 V, high R and C) its largest step now settles (0.013 mV over the last 55 ns of ph2, against 223 mV short before), and the model gives 83.9 dB and -100.9 dBFS there. With mismatch at tt the output common mode of both integrators in reset stays within 8.5 mV of VCM at all 30 seeds, against 20.7 mV (int1) and 28.2 mV (int2) before. Both are recorded in doc/crossings.md (`make crossings`, `make mismatch`, outside CI). The supply coupling that the model carries is now measured with the integrators running, and the in-reset figure that it replaces is explained in doc/notes.md.

The cell measures 351.9 x 162.3 um (57 115 um2), against 265.6 x 143.0 um before. Its picture, drawn from the GDS by layout/picture.py (`make plots`), is doc/hackle_int1_layout.png.

Only hackle_int1 is drawn. The second integrator, the quantizer, the bias, the clock generator and the macro's top level are not drawn, and hackle_digital is routed by the flow but not placed in a macro layout. The input multiplexer, the last of the specification's later work, is built on transistors as a schematic and is not drawn either.

### CI time

.ci/run on a clean clone with an empty HOME, on 8 CPUs with nothing else running, on a machine about four times slower a core than the one where the same circuits took 29 min 33 s and 194.7 CPU-minutes (59fabe7, Run_D), before (c2154f7, under /tmp/Clean_Clone) and after (5eedf29, under /tmp/ci4/Clean_Clone) the model and agreement benches started their block decks at once and the bench time-outs were set for a machine about five times slower a core. The circuits and benches of the two runs are the same. Before, the conversion at tt to the first word stopped at its bench's 25-minute time-out, and hackle.toml ended in SIGNOFF FAIL on the eight rows that read that run, with every other row met and every fault caught. After, both configurations ended in SIGNOFF PASS with every planted fault caught. The machine was faster on the day of the second run: bounce, which did not change, took 22.2 run-minutes against 26.4. A clean clone of 5e51a8d (at_once; documents) gave every figure the same in 91 min 36 s and 663.5 CPU-minutes at a slower hour of the same machine: a lone `signoff sim signoff/hackle.toml powerdown --corner tt` took 58.6 s after it against 44.7 s after the run of 5eedf29. Run-minutes are each run's wall time from its deck to its last file, eight runs at a time. On this machine CI stays inside its 120 minutes and over the 175 CPU-minutes that it aims at, and over the 220 that would keep a 2-core machine of this speed inside 120 minutes. doc/notes.md (Run times) records these runs, and signoff/pending says so (ci_time).

| | before | after |
|---|---|---|
| .ci/run, wall | 120 min 41 s | 73 min 19 s |
| .ci/run, user and system CPU time | 838.2 CPU-minutes | 533.0 CPU-minutes |
| spec step of hackle.toml / its faults | 6444 / 683 s | 4011 / 344 s |
| convert: 39 runs, run-minutes, longest run | 522.8, with the run to the first word stopped at 25 minutes | 333.6, 1270 s (tt, +0.25, to the first word) |
| agreement: 9 runs | 139.2, 1006 s | 89.2, 666 s |
| scan: 3 runs | 45.1, 931 s | 30.1, 614 s |
| bounce: 3 runs | 26.4, 758 s | 22.2, 593 s |
| model: 3 runs | 21.3, 448 s | 14.5, 294 s |
| int_step: 1 run | 7.6, 457 s | 5.0, 299 s |
| crosstalk: 3 runs | 7.3, 160 s | 3.4, 80 s |
| flow, clkgen, powerdown, loops, bias_startup, logic: 15 runs | 17.1, 811 s (flow) | 13.6, 592 s (flow) |
| every run of the spec step | 786.9 | 511.6 |

## Use

```
make          # main job: one conversion of +0.25 of full scale at tt, to its first word, printing its figures
make test     # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

Other targets: `make merged` (the merged netlist of hackle_int1 that the benches simulate), `make model` (the model bench at tt), `make logic` and `make flow` (hackle_digital's bench and flow), `make plots` (the datasheet plots, from the run folders of the last `make signoff`; it needs matplotlib from PyPI), and the records outside CI, `make crossings`, `make mismatch`, `make lock-case`, `make step-check` (int1's ph2 steps on transistors against the model's trajectory) and `make bounce-margin` (which needs ImageMagick's convert for its plot).

`make test` needs the project's sign-off command, `signoff`, which is installed on the design machine with ngspice 45, Icarus Verilog 13 and the sky130A PDK under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. A check that fails under a row of signoff/pending gives SIGNOFF OPEN, never PASS. Its rows today are the project's own: ci_time, because CI is over the 175 CPU-minutes it aims at (Results, CI time), and one row for each cell, record and channel of the plan not built yet (the drawings of int2, the quantizer, the bias, the clock generator, the multiplexer and the macro's top level, the overload record with its OVR, and the die-temperature and supply channels). pytest, NumPy and KLayout's Python module come from PyPI, and .ci/run installs them. Magic, Netgen and KLayout come with the design machine.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit per block, hand-written, and the macro netlists hackle_core and hackle |
| layout/ | the klayout.db script that draws hackle_int1, the script that pictures it, and the script that merges the fingers of its extraction |
| rtl/ | hackle_digital: the wake-up and channel sequencer, the sinc3 decimator, and its co-simulation wrapper |
| model/ | the real-number model, its bench top, and the model and agreement benches with their block runs |
| tb/ | hackle_digital's self-checking bench around the model and its reset test |
| flow/ | hackle_digital through the stock OpenROAD flow on sky130_fd_sc_hd, with its area, power and leakage |
| benches/ | ngspice decks, and the count script of the bounce bench |
| tools/ | the mean-code, SNDR and sinc3-word scripts, the count of trigger decisions inside a lock window, the decimator's response from its RTL, the datasheet plots, and the list of kit device types in ip/ (tools/device_types.py, run by pytest, which fails on any device but nfet_01v8, pfet_01v8, cap_mim_m3_1 and the kit's resistors) |
| crossings/ | configurations and scripts of the crossing, mismatch and bounce-margin records, run outside CI |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design notes, design review table, crossing and bounce-margin records, plots |

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V, shared with SerDes logic |
| VDDD, VSSD | supply | supply of the sequencer and decimator, same rail as VDDA |
| CLK | input | 2.56 MHz clock |
| PD | input | power-down, active high; must be high while the supplies ramp |
| VIN0P, VIN0N | input | channel 0, laser bias: differential input at VCM, full scale 0.8 V differential |
| VIN1P, VIN1N | input | channel 1, received power, as channel 0 |
| VIN2P, VIN2N | input | channel 2, temperature, as channel 0 |
| VREFP, VREFN, VCM | input | references, 1.30, 0.50 and 0.90 V; channel 3 samples VCM on both sides |
| DATA | output | bitstream, retimed at the end of ph1 |
| VALID | output | high once 32 bits after the integrator reset are discarded |
| SEL[1:0] | input | channel while SCAN is low: 0 laser bias, 1 received power, 2 temperature, 3 zero |
| SCAN | input | high to step through the four channels, one word each |
| OSR | input | decimation ratio: low R = 128 (20 kS/s), high R = 256 (10 kS/s) |
| WORD[15:0] | output | the last word, two's complement, mean of the bits in full scale times 32768 |
| WORD_VALID | output | high for one clock period with each new word |
| CH[1:0] | output | channel of the word on WORD |
| OVR | output | set with a word past 0.48 of full scale |

SEL, SCAN and OSR may change at any time from another clock domain. The sequencer's one-hot sel[3:0] drives the input multiplexer inside the macro, and CH tags each word with the channel that all its bits came from.
