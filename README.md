# hackle

hackle is a hard macro on SKY130 that digitises the slow diagnostic signals of an optical transceiver. It is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator clocked at 2.56 MS/s for a 10 kHz band. The quantizer is a CMOS Schmitt trigger with dynamic hysteresis: after each decision it ignores disturbance on its input and on the rails, which it shares with SerDes logic, for a lock window of about 15% of the clock period, and it still keeps a single threshold.

```
 VINP/VINN ──► INT1 ─────────────► INT2 ─────────────► QUANT ──────────────────────► DATA
              OTA1, SC-CMFB,      OTA2, SC-CMFB,      preamp ► DH Schmitt ► DFF
              bootstrapped in,    DAC switches              │
              DAC switches                                  │
                  ▲                   ▲                     │
                  └───── d / db ──────┴─────────────────────┘

 CLK ──► CLKGEN (gating, ph1 ph1e ph2 ph2e)      BIAS (beta multiplier, start-up, PD)
 PD  ──► SEQ (SystemVerilog): bias_en, clk_en, int_rst ───────────────────────────► VALID
```

## Results

Every figure below comes from one whole sign-off run: .ci/run on a clean clone of 3b645d8 with an empty HOME, made on 2026-12-25 (`make test`, which runs signoff/hackle.toml and signoff/hackle_int1.toml at once), whose verdict was SIGNOFF PASS for both. Later commits changed documents, plots, one test's helper and the wording of a pending row, and .ci/run on a clean clone of 3459adf repeated every figure to the digit. The first integrator, hackle_int1, is drawn. Every bench of signoff/hackle.toml that holds it simulates Magic's extraction of its layout with each device's fingers merged back into one instance (`m` and `mult`) by layout/merge_fingers.py, a netlist that `make merged` builds and that is never committed; signoff checks that it matches the schematic and holds at least half of Magic's capacitance. signoff/hackle_int1.toml simulates Magic's own netlist, one device a finger. Every other block is still its schematic with estimated wire loads. Each figure is the worst over the corners that the row names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C), with four fixed-seed mismatch samples for dc_transfer. doc/datasheet.md gives the corner of each figure and what the model carries.

| row | limit | worst figure | source | bench |
|---|---|---|---|---|
| function_tt, function: error at +0.25 of full scale | at most 0.02 of full scale | 0.00096 (tt), 0.0019 (ff_hot) | extracted int1 | convert |
| dc_transfer: error at -0.5, 0 and +0.5, with mismatch | at most 0.02 of full scale | 0.0038 (ss_cold, -0.5, sample 4) | extracted int1 | convert |
| wakeup: power-down release to VALID | at most 20 us | 19.53 us | extracted int1 | convert |
| active_power: analog supply while converting, tt | at most 0.55 mW | 0.210 mW | extracted int1 | convert |
| powerdown_current: analog supply in power-down, ff_hot | at most 1 uA | 0.016 uA | extracted int1 | powerdown |
| int1_pm_dm, int1_pm_cm: first integrator, ph2 | at least 55 deg | 84.5, 86.8 deg | extracted int1 | int1_loop |
| int1_pm_dm on the drawn cell alone (hackle_int1.toml) | at least 55 deg | 84.5 deg | extracted int1 | int1_loop |
| int2_pm_dm, int2_pm_cm: second integrator, ph2 | at least 45 deg | 88.9, 88.6 deg | schematic | int2_loop |
| int1_pm_hold, int2_pm_hold: worst margin in ph1 | at least 45 deg | 79.2, 74.4 deg | extracted int1, schematic | int1_loop, int2_loop |
| bias_startup: bias at 90% of its current | at most 5 us | 0.042 us | schematic | bias_startup |
| bounce: extra transitions after a 150 mV rail bounce inside the lock window | 0 | 0 | schematic | bounce |
| single_threshold: missed reverse steps after the window | 0 | 0 | schematic | bounce |
| lock_window | 25 to 150 ns | 36.0 (ff_hot) to 120.2 ns (ss_cold) | schematic | bounce |
| phase_gap, phase_gap_21: non-overlap of ph1 and ph2 | at least 2.5 ns | 3.14, 3.08 ns | schematic | clkgen |
| sndr: -6 dBFS 1 kHz sine | at least 72 dB | 75.8 dB (ss_cold) | model, noise estimated from .noise | model |
| sndr_stretch, stretch | at least 80 dB | 75.8 dB, missed at every corner | model | model |
| ripple_stretch, stretch: in-band tone for 20 mVpp 5 kHz on VDDA | at most -66 dBFS | -83.9 dBFS (ss_cold) | model | model |
| model_agreement: DC transfer, model against transistors | at most 0.01 of full scale | 0.0019 (ff_hot, -0.5) | model, extracted int1 | agreement |
| logic_bench, logic_reset: sequencer bench around the model, reset test | 0 | 0, 0 | logic simulation in Icarus | logic |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0, 309.47 ns, 0.211 ns | OpenROAD flow, slow and fast with 5% derate | flow |

signoff's table labels the rows of the models configuration "met on the schematic" even where a bench holds the drawn cell. The run folders show that hackle_int1 is the merged extraction in every bench of that configuration. In hackle_int1.toml, DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass. All five planted faults are caught: mim_unit fails LVS, bias_startup_dead fails bias_startup, dh_even_chain fails single_threshold, reset_count fails logic_bench, and dh_delay_cap (a DH delay capacitor about ten times too large) fails sndr at ss_cold.

The model's SNDR misses the 80 dB stretch row at every corner. Its noise is an estimate, and most of it is 1/f noise of OTA1's NMOS current sinks, which signoff/pending lists with the integrators' common mode under mismatch.

### The first integrator before and after extraction

Before is the schematic with its estimated wire loads: the margins and unity-gain frequencies come from `signoff sim` runs of int1_loop at each corner on the schematic of commit 0fdebc5, and the conversion figures from the whole sign-off run of the landing before it. After is the clean-clone run of c81216d, on Magic's netlist with one device a finger. The run above repeats its figures, apart from dc_transfer, whose mismatch samples draw other values once the fingers are merged (doc/notes.md, Run times).

| figure | corner | schematic | extracted |
|---|---|---|---|
| int1 differential phase margin, ph2 | tt / ss_cold / ff_hot | 86.7 / 89.6 / 85.8 deg | 85.1 / 87.3 / 84.5 deg |
| int1 common-mode phase margin, ph2 | tt / ss_cold / ff_hot | 91.4 / 85.0 / 90.9 deg | 94.2 / 86.8 / 94.3 deg |
| int1 worst margin, ph1 | tt / ss_cold / ff_hot | 77.3 / 78.3 / 76.9 deg | 79.3 / 83.3 / 79.2 deg |
| int1 loop unity-gain frequency, ph2 | tt / ss_cold / ff_hot | 18.8 / 14.7 / 25.1 MHz | 12.9 / 10.2 / 16.8 MHz |
| function error at +0.25 of full scale | worst corner | 0.000 | 0.0019 |
| dc_transfer error, with mismatch | worst | 0.0029 | 0.0053 |
| active power | tt | 0.206 mW | 0.210 mW |

The unity-gain frequency falls by about a third because the extraction adds the bottom-plate and wiring capacitance of Ci1 to the OTA outputs (about 355 fF on each of outp and outn, counting coupling) and about 275 fF on each virtual ground. Every row still holds, and at the crossing where int1 gets the least bias its largest step is not settled at the end of ph2, as doc/crossings.md records. The cell measures 265.6 x 143.0 um (37 971 um2). Its picture, drawn from the GDS by layout/picture.py (`make plots`), is doc/hackle_int1_layout.png.

Only hackle_int1 is drawn. The second integrator, the quantizer, the bias, the clock generator, the sequencer and the macro's top level are not drawn. The sinc3 decimator and the input multiplexer, which the specification leaves to later work, are not built, and signoff/pending lists both.

The crossings that the specification's ranges allow and a 30-seed mismatch spread at tt are recorded in doc/crossings.md (`make crossings`, `make mismatch`, outside CI). Every row holds at all 13 crossing corners. The output common mode of both integrators in reset passes the project's 20 mV bound at a few mismatch seeds, which is listed in signoff/pending.

With the drawn int1 and before the model, agreement, logic and flow benches were added, .ci/run on a clean clone took 25 min 13 s on this machine's 8 CPUs and 182 CPU-minutes of user time. With them, .ci/run on a clean clone of be56769 with an empty HOME passed in 39 min 46 s (make test 2385 s) and 253 CPU-minutes of user time.

### CI time

.ci/run on a clean clone with an empty HOME, on this machine's 8 CPUs with nothing else running, before (7d1c1ab) and after (3b645d8) the benches took the merged int1 netlist and model_step a 2 ns step limit. Both ended in SIGNOFF PASS for both configurations with every planted fault caught. A second run after, of 3459adf, took 20 min 49 s and 138.2 CPU-minutes. Run-minutes are each run's wall time from its deck to its last file, eight runs at a time. doc/notes.md (Run times) has the profile, every attempt and the figures before and after.

| | before | after |
|---|---|---|
| .ci/run, wall | 31 min 58 s | 21 min 15 s |
| .ci/run, user CPU time | 200.8 CPU-minutes | 140.0 CPU-minutes |
| make test / spec step of hackle.toml / its faults | 1917 / 1612 / 289 s | 1274 / 1114 / 144 s |
| convert: 39 runs, run-minutes, longest run | 135.3, 233 s | 97.1, 161 s |
| agreement: 9 runs | 42.7, 293 s | 26.9, 188 s |
| model: 3 runs | 7.3, 149 s | 3.8, 77 s |
| bounce: 3 runs | 6.9, 209 s | 7.0, 218 s |
| flow, clkgen, powerdown, loops, bias_startup, logic: 15 runs | 2.4, 65 s | 2.3, 66 s |

## Use

```
make          # main job: one conversion of +0.25 of full scale at tt, printing its figures
make test     # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

Other targets: `make merged` (the merged netlist of hackle_int1 that the benches simulate), `make model` (the model bench at tt), `make logic` and `make flow` (the sequencer's bench and flow), `make plots` (the datasheet plots, from the run folders of the last `make signoff`; it needs matplotlib from PyPI), and the records outside CI, `make crossings`, `make mismatch`, `make lock-case` and `make bounce-margin` (which needs ImageMagick's convert for its plot).

`make test` needs the project's sign-off command, `signoff`, which is installed on the design machine with ngspice 45, Icarus Verilog 13 and the sky130A PDK under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. While any row stands in signoff/pending, the verdict is SIGNOFF OPEN. pytest, NumPy and KLayout's Python module come from PyPI, and .ci/run installs them. Magic, Netgen and KLayout come with the design machine.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit per block, hand-written, and the macro netlists hackle_core and hackle |
| layout/ | the klayout.db script that draws hackle_int1, the script that pictures it, and the script that merges the fingers of its extraction |
| rtl/ | the wake-up sequencer and its co-simulation wrapper |
| model/ | the real-number model, its bench top, and the model and agreement benches with their block runs |
| tb/ | the sequencer's self-checking bench around the model and its reset test |
| flow/ | the sequencer through the stock OpenROAD flow on sky130_fd_sc_hd |
| benches/ | ngspice decks, and the count script of the bounce bench |
| tools/ | the mean-code and SNDR scripts, and the datasheet plots |
| crossings/ | configurations and scripts of the crossing, mismatch and bounce-margin records, run outside CI |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their cases and the planted faults |
| doc/ | datasheet, design notes, design review table, crossing and bounce-margin records, plots |

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V, shared with SerDes logic |
| VDDD, VSSD | supply | sequencer supply, same rail as VDDA |
| CLK | input | 2.56 MHz clock |
| PD | input | power-down, active high; must be high while the supplies ramp |
| VINP, VINN | input | differential input at VCM, full scale 0.8 V differential |
| VREFP, VREFN, VCM | input | references, 1.30, 0.50 and 0.90 V |
| DATA | output | bitstream, retimed at the end of ph1 |
| VALID | output | high once 32 bits after the integrator reset are discarded |
