# Design notes

Each entry is a failure met while designing, with its cause and its fix, followed by what each block still leaves open. Figures are from the schematic with estimated wire loads, in `signoff sim` runs at one corner unless an entry says otherwise.

## Sequencer and co-simulation

**Each clock edge counted twice.** The wake-up count in a first co-simulation ran out after 33 clocks instead of 49. The input bridge had in_low at 0.6 V and in_high at 1.2 V, so a time step inside the clock's edge passed X, and Icarus takes both 0 to X and X to 1 as rising edges. The bridge now has a single threshold at half the supply (ip/hackle.spice).

**VALID rose during the supply ramp.** Before PD crosses the bridge threshold on the ramp, the sequencer flops are X, and the output bridge drove X as half the supply, which the convert bench read as VALID at 0.66 us. The output bridge now drives X as 0, as an unpowered flop would, and PD, which rises with the supply, clears every flop as soon as it is read as high.

**Icarus reads some known bits as unknown.** In Icarus 13, `$isunknown(a[i][j])` returned 1 for a bit of an unpacked array element picked with variable indices, even when the bit was 0 or 1, and the reset test reported 40 unknown outputs. The test now compares each bit against 0 and 1.

**Bench clock drift.** Under `timescale 1ns/1ps` the 195.3125 ns half period rounds to 195.313 ns, so the bench clock ran at 390.626 ns and int_rst seemed to last 6250.016 ns. The sequencer benches and the model bench use 1ns/100fs.

**Flow corners.** The flow times slow at ss_n40C_1v60 and fast at ff_n40C_1v95. The fast library at -40 C leaves less hold slack than the one at 100 C (0.211 against 0.225 ns), and the slow library's 1.60 V lies below the macro's 1.62 V floor.

## Decimator and channel sequencer

**The word check could not reach its record.** tools/sinc3.py, the post script of the first-word check, read word_bits.txt from the folder it was started in. signoff starts a post script in the project's root, while the deck writes its record in the run folder, so the exact check would have failed on a missing file. The script now reads $SIGNOFF_DIR/word_bits.txt when no file is given, as tools/mean_code.py does, and tests/test_sinc3.py covers both.

**The first word read from a plot that did not hold it.** When the word check first moved into the convert run at tt, every row of that run failed with "no such vector as 'v(word_valid)'". The deck's wake-up trace for the datasheet runs `linearize`, which makes a new plot of only the traced vectors the current one, and the word measures came after it. The trace now comes last in the control block, and the `signoff sim` of convert at tt then met every row of that run.

**The planted reset fault stopped applying.** tests/faults/reset_count.patch carried the context of the old sequencer's port list, which the channel inputs changed, so patch applied it only with fuzz. Both sequencer and decimator patches are now regenerated from the files they patch.

**Two holes in the first logic bench.** A copy of the sequencer that took SEL as a channel change while SCAN was high passed the first cut of the bench, and so did a copy whose OVR limit was off by one. The bench now changes SEL during a scan, where no restart may follow, and feeds four streams whose first words are exactly +-15728 and +-15729. Both copies now fail it. These were runs of the bench on scratch copies of the RTL, which the project does not keep.

## Input multiplexer

**The channel of a conversion could not be set.** The first convert deck with the multiplexer chose its channel with `.param ch={vin_fs < -0.25 ? 0 : ...}` and the other channels' level with `{vin_fs = 0 ? 0.5 : -vin_fs}`, and every run stopped before its transient with "Formula() error". ngspice's parameter expressions compare with `==` and join with `||`, and they read `: -vin_fs` as a wrongly placed negation. The deck now writes `==`, `||` and `0 - vin_fs`, and prints the channel it converts (`channel = 2` at +0.25).

**An on-resistance of the wrong sign would have passed.** Under the planted gating fault (tests/faults/mux_gate.patch) the first crosstalk deck printed ron_vrefp_kohm = -22.3, because with every channel closed the current through int1's input at clock 28 flowed the other way, and a negative figure meets a row of at most 1 kOhm. The deck now gives ron_kohm 1e6 when any of its four currents has the wrong sign, with a line that says so. crosstalk_fs failed that run as it should (0.044 at tt).

**The first on-resistance was read while the bootstraps still rose, and the pair missed 1 kOhm at one crossing.** The first crosstalk deck read the on-resistance during the settling itself, where the voltage from the channel pin to Cs1's bottom plate had fallen to 20 mV. In the crossing run of the first multiplexer (an 8/0.15 um switch with 150 fF, as int1's), ss_cold_low_lowrc (ss, -40 C, 1.62 V, low R and C) gave 1.22 kOhm at 1.3 V against the 1 kOhm budget, 1.03 kOhm of it in int1's own switch, and 1.10 kOhm with no multiplexer at all. At that moment, 13 ns into ph1, int1's gate was at 2.24 V and still rising to 2.32 V, 0.94 V above the 1.3 V input, where a scratch run on int1's schematic (`--schematic`) had it at 2.51 V. A trial with the multiplexer switch twice as wide read int1's part as 0.58 kOhm, only because the reading came at another point of the gate's rise, so the figure was not an on-resistance. The deck now reads it with both switches fully on: 60 ns into ph1 the channel's source ramps by 20 mV in 20 ns, and the pin-to-plate voltage over the current into int1 is read 12 ns into the ramp. In scratch runs of that deck at ss_cold_low_lowrc (`signoff sim crossings/hackle_crossings.toml crosstalk`, the multiplexer as schematic, int1 as Magic's extraction), that gave 1.012 kOhm at 1.3 V with the first multiplexer, still over the budget, with about 0.8 kOhm in int1's switch, which this step may not change. The multiplexer switch is now 16/0.15 um with a 300 fF bootstrap capacitor, twice int1's, and the pair reads 0.896 kOhm there (0.084 kOhm of it the multiplexer's, 0.812 kOhm int1's). The time for the bottom plate to come within 1 mV of the pin after a 0.8 V step is 29.9 ns there against 30.7 ns before, because the source's own 1 kOhm and 5 pF set most of it.

**Channel 0's offset was read too soon after reset.** The first crosstalk deck read channel 0's sampled value at clock 5, one clock after int1's reset ended, and the others three clocks after their selection. Channel 0 came out at -6.0e-7 of full scale against channel 3, the others at -1.4e-7 and -1.3e-7 (tt). The deck now reads channel 0 at clock 21, three clocks after it is selected again, like the others, and gives -1.35e-7.

**What the multiplexer costs a conversion.** One convert run at ss_cold, +0.25 of full scale (`signoff sim`, one run at one corner), took 222 s of CPU with the first multiplexer (the same devices as now, with an 8/0.15 um switch) against 167 s without it (the same deck on e17de14, both on this machine at once with one other run). A 40 us profile of the same run with `rusage all` gave 2569 circuit equations against 1939 and 23 179 accepted time points against 22 449 (+3%), so the cost is in each time point: matrix load 56.6 s against 41.4 s and factoring 20.4 s against 14.9 s. The kit's MOSFET model gives each of the 112 new devices about five internal nodes. Run times below gives what was done about it.

**The multiplexer left the named devices.** Cause: to cut CI's time, the bootstrapped switches were once replaced by static transmission gates, and since a standard-Vt gate has a dead zone around mid-rail at ss, -40 C and 1.62 V, low-Vt devices (nfet_01v8_lvt, pfet_01v8_lvt) were taken, outside the nfet_01v8, pfet_01v8 and cap_mim_m3_1 that the circuits are built of; no check compared the device types with that set, so nothing failed. Fix: the bootstrapped nfet_01v8 switches above are back, and tools/device_types.py, run by tests/test_device_types.py, lists the kit device types of every netlist in ip/ and fails on any other kit device and on any transistor or capacitor element but the estimated wire loads (cw_*).

## Bias

**Bias PMOS headroom.** The first PMOS (16/4) needed 1.22 V of source-gate voltage at tt, which would have left about 0.27 V for the four-unit NMOS and the resistor at ss_cold. We doubled the width to 32/4 before the first ss_cold run.

## Clock phases

**Enable latch did not set at ss_cold.** No phase ran at ss_cold, because the latched enable stopped at 0.38 V. The two stacked 2/0.35 PMOS had too little overdrive to beat the 0.42/1 keeper NMOS. The set PMOS are now 4/0.35 and the keeper NMOS 0.42/4.

**Runt ph2 after release.** A release 12 ns before clk rose gave a 2 ns ph2 pulse, and one 4 ns before gave 0.7 ns. The set devices of the ph2 enable latch shared one stack node, which joined the two outputs while the latched enable and its slow complement were both high. Each side of both latches now has its own stack with the clk device next to the output.

**Slow rising edges at ss_cold.** The outputs rose in 1.95 ns and fell in 0.55 ns with 8 um NMOS and 24 um PMOS drivers. We moved to 6 um and 32 um, which gives 1.46 ns at ss_cold.

**Early lead out of range.** Taken two plain inverters ahead, the early phases led by only 0.38 ns at tt. Two slow inverters with 19 fF loads then gave 1.98 ns at tt. With one 8 fF load the early phases lead by 1.04 ns at ff_hot and 1.94 ns at ss_cold, which leaves little margin at either end.

The chain, driver and feedback sections of ip/hackle_clkgen.spice were first typed out by a short throwaway script and then edited by hand. The script is not kept, since the file no longer matches its output.

**Drivers for phases that nothing used.** The clock generator drove eight phases, but hackle_int1 and hackle_int2 switch on ph1eb and ph2eb alone, and their ph1e and ph2e pins reach no device. The two 6/32 um driver pairs still switched 40 fF of estimated wire each at every clock edge, which cost a conversion about 6% of its Newton iterations and 22 of its 2569 equations (Run times). The drivers are gone, the integrators' ph1e and ph2e pins sit on VSSA in hackle_core, and the clkgen bench takes the early lead from ph1eb and ph2eb. With p1a3 and p2a3 now driving the slow stage alone, every phase comes about 0.1 ns sooner after its request, so the non-overlap gaps shrink by 0.12 ns at ff_hot (3.02 and 2.95 ns against 3.14 and 3.08 ns) and by 0.08 to 0.09 ns at the crossing with the shortest gaps (ff, -40 C, 1.98 V, high R and C: 2.76 and 2.70 ns, `signoff sim crossings/hackle_crossings.toml clkgen`), against the 2.5 ns of the rows. The early lead is 1.24 ns at tt, 1.57 ns at ss_cold and 1.03 ns at ff_hot, and the clkgen bench's supply current at tt falls from 42.7 to 32.4 uA. The figures at the three corners are the clkgen runs of the clean-clone runs of 59fabe7 and c0db936 (Run times), on the clock generator's schematic.

**DATA was said to hold through power-down.** The datasheet said that PD leaves DATA at the bit retimed before PD rose. Cause: the enable latch passes clk_en only while CLK is low, so a ph1 in progress when PD rises runs to its end, and ph1b's rise at that CLK fall retimes hackle_dff once more; in a run of hackle_core at tt with PD 105 ns after a CLK rise, reported with the datasheet's fault and not rerun here, DATA went from low to high 94 ns after PD. Fix: the datasheet's Power-down table and design review D5 say that PD leaves DATA at the last retimed bit, and that PD inside ph1 lets one more bit through; no circuit changed, and no bench raises PD during a conversion.

## Integrators

**Cascode bias left the current sources in triode.** The first wide-swing bias used a 4/1 PMOS diode for vbpc and a 1/1 NMOS diode for vbnc. At ss_cold the top PMOS sources kept only 0.06 V across them (Vdsat 0.10 V) and the sinks 0.09 V, because the cascodes run near weak inversion and their gate-source voltage hardly moves with current. Widening or shortening the diodes barely helped. A long, narrow diode does: 1/4 for vbpc and 0.5/3 for vbnc in int1 leave 0.26 V on the top sources and 0.21 V on the sinks at ss_cold, and 0.38 V and 0.24 V at ff_hot. int2 uses the same diodes scaled to its current.

**A plain cmc tie cannot hold the output common mode.** In the held ph2 state the loop benches first tied cmc to the bare refresh level (the ibias pin) through 1 Gohm. The output common mode then sat 767 mV from VCM at ff_hot and every margin printed as 0. The gain from cmc to the output common mode is above 60 dB, so a mirror error of a few tenths of a percent moves the outputs to a rail. The refreshed CMFB capacitors hold cmc - out_cm at ibias - vcm, so the benches now tie cmc to ibias + (out_cm - vcm) through the same 1 Gohm. The check on the output common mode is then the real CMFB error, which is the difference between the gate voltage the sinks need and the refresh level.

**int2 common-mode error from unmatched finger widths.** int2 first printed cm_err_mv = 32 at tt and drew 16.5 uA instead of 20 uA. The top PMOS sources had 8 um fingers against the 4 um of their diode, and the narrow-width effect cut their current from 7.8 to 6.2 uA, so the sinks needed a cmc well below the refresh level. Giving the sources 4 um fingers brought tt to 6 mV, but ss_cold still showed 18.6 mV against the 20 mV limit because the NMOS mirrors had 2, 4, 5 and 8 um fingers. Every NMOS mirror in int2 now uses 1 um fingers, and cm_err_mv is 0.8, 6.9 and 5.6 mV at tt, ss_cold and ff_hot.

**int2 DAC step 2.8% high.** The first transient gave an int2 DAC step of 164.5 mV instead of 160 mV. The kit adds 0.15 um to each side of a cap_mim_m3_1 at tt (0.245 um at the high cap corner), so a 7 um square is 102 fF against 248.6 fF for an 11 um unit, and Cd2/Ci2 came out 0.2056. Cd2 is now 6.9 um square, which gives 0.2000 at tt, 0.2018 at the high corner and 0.1979 at the low corner. Cs1, Ci1, Cs2 and Ci2 are whole units, so their ratios are exact.

**Step test started from an unsettled CMFB.** With reset released after three clocks, the int1 outputs sat at 0.776 V instead of 0.9 V and the tail at 0.14 V, so the first steps at ss_cold came out 14% short. The operating point leaves the CMFB capacitors at an arbitrary charge, and the CMFB removes only about a fifth of the error each clock (50 fF of Cr against Cc and the sink gates). The step bench now holds reset for 16 clocks, as the sequencer does, and the output common mode is within 3 mV of VCM at release at tt and ss_cold and within 7 mV at ff_hot.

**First steps after reset are slow at ss_cold.** At ss_cold the first integration after reset fell 20 mV short of a 200 mV step and caught up over the next clocks. Right after reset the virtual grounds sit at 0.9 V, where the PMOS top-plate switch (8/0.15) is 275 kohm at ss_cold, against 1.1 kohm at 1.3 V. This is the expected start-up of the plan, since the virtual ground walks to VREFP within the discarded clocks. After 40 clocks at full-scale input the virtual ground is at 1.296 V, and the largest step (320 mV) moves by only 0.49 mV over the last 55 ns of ph2 at ss_cold.

**int1 reset switch too slow at 0.9 V.** The first int1 reset switch (20/0.15 NMOS beside a 40/0.35 PMOS) measured 188 kohm at 0.9 V at ss_cold. On Ci1 that is a time constant of 0.94 us, or 2.4 clocks, so 1% of the charge would remain after 11 of the 16 reset clocks. Both devices of a transmission gate sit near threshold at mid-rail there. Doubling both widths gives 93 kohm and 0.47 us. The PMOS keeps L = 0.35 um to limit its leakage across Ci1 when it is off. The int2 reset switch is 1.0 Mohm on 0.5 pF, a time constant of 1.3 clocks, and was left alone.

**Reset left a residue at the cold corner.** convert read v1 at +0.06 or -0.08 of full scale at reset release at ss_cold, with a sign that followed the last bit, against 1e-5 at tt. The clocks and the DAC keep running in reset, so every reset ph2 put input and DAC charge on Ci, and the reset switch, at mid-rail in its dead zone at ss_cold, cleared it only in part. The DAC NANDs of both integrators now take rstb as a third input, so the Cs1 and Cd2 bottom plates float in a reset ph2. convert now reads -0.0013 and -0.0005 of full scale at ss_cold (extracted int1), 5 ns before release.

**OTA1 redesigned for slew and noise.** The first OTA1 slewed at 5.2 V/us at ss_cold (model_step, extracted), and its in-band noise from .noise was 24 to 27 uV, most of it 1/f noise of its 10/1 NMOS sinks. The redesign runs each fold branch at 25 uA, about 2.5 times the old current, which brings the slew to about 12.5 V/us at ss_cold. The sinks (125/6) and tops (250/2.5) are long because a current source's 1/f current at a fixed current falls as 1/L^2, and they keep the old current densities, so their headroom at ss_cold stays as it was (0.23 V on the tops and 0.15 V on the sinks, against 0.09 V and 0.06 V of Vdsat). The pair grew to 250/2 for the same reason. The sinks now sit on a fixed bias line (vbn), and half the tail sits on cmc, so the CMFB device is a 25 uA device whose noise is common mode. Three other ways of splitting the CMFB were tried on the schematic with estimated wire loads (300 fF on each output, 275 fF on each virtual ground), in `signoff sim` runs of model_step, int1_loop and a reset transient:

| CMFB device | failure | why |
|---|---|---|
| the whole tail on cmc | slew 10.2 V/us at ss_cold against 13.4 with split sinks at the same current | when ph2 closes, the virtual grounds kick the output common mode up and cmc with it, the tail surged from 33 to 89 uA, the heavy side's fold node collapsed and the light side's pair device took the rest, then cmc undershot and the tail sagged to 23 uA |
| small NMOS sinks beside long fixed sinks | 2.9 to 3.4 uV of 1/f noise from each small sink | a sink on cmc must match the pin diode, so it stays short |
| small PMOS tops on cmc, refreshed from a matched PMOS diode | output common mode 35 to 39 mV from VCM at the end of reset | a PMOS-gate level of 0.44 V at ss_cold puts all the refresh switch's charge in its NMOS, and a small device's gm turns every current error into millivolts on cmc |

With half the tail on cmc, three more faults came up before the common mode at reset release held. The 8/16 um transmission gates of the refresh switches injected enough charge on Cr to put the output common mode 20 to 36 mV from VCM at ff_hot, so the four switches on the cmc side are now single 1/0.15 NMOS devices, which pass the 0.65 to 0.70 V of cmc in about 1 ns. The vbn diode sat at 0.6 V of drain voltage against the sinks' 0.2 V, so the sinks ran 2.8% low and the tail had to make up for it. A cascode (xmbnx) now holds the diode at the sinks' drain voltage. Last, a first netlist gave the two tail halves 25 um each, which is 12.5 uA at the pin diode's 1 uA a square, so cmc railed and every margin printed as 0. They are 50/2 now.

Half the tail on cmc puts 100 um2 of gate on that node, against the 20 um2 of the former sinks, and the SC-CMFB still clears the start-up error within the 16 reset clocks. The CMFB loop holds cmc where the tail needs it, so the refresh divides Cr against Cc alone and the gate capacitance does not enter. A scratch copy of model_step.sp that printed the output common mode 5 ns before each rising clock edge, on the merged extraction, gave at ss_cold:

| clock in reset | 1 | 3 | 4 | 6 | 8 | 10 | 12 | 14 | 16 |
|---|---|---|---|---|---|---|---|---|---|
| this design (mV from VCM) | 654 | 642 | 496 | 126 | 34 | 6.7 | -0.8 | -2.9 | -3.5 |
| 6e2c5b5 (mV from VCM) | -609 | -205 | -114 | -31 | -5.4 | 2.5 | 5.0 | 5.7 | 5.9 |

The operating point leaves the CMFB capacitors at an arbitrary charge. Here it left the outputs 654 mV high, which the loop takes three clocks to leave, and from there the error halves each clock.

**The extracted int1 moved the common mode at reset release.** The first extraction of the new cell put the output common mode at reset release 6.7 mV from VCM at tt and 5.0 mV at ss_cold (int_step), against 0.6 and -1.8 mV on the schematic with estimated loads. Two couplings did it, found by removing parasitic capacitors from a copy of the merged netlist. The cmc track ran beside ph2 in the CMFB row's channel (14.7 fF), and crp_c ran beside outp (4.5 fF), which carried the output common mode of each ph1 into the refresh. layout/hackle_int1.py now puts the CMFB's own nodes (cmc, crp_c, crn_c) first in each channel, each between two quiet nets (vssa, ibias, vcm, vdda), and cmc first among the spines. `signoff sim` of int_step on the merged extraction then gave -2.4 mV at tt and -3.5 mV at ss_cold, and the clean-clone run of ce50f31 repeats the ss_cold figure.

**Latch-up distance in the new sinks.** Magic's LU.2 flagged 18 places in the sink row, whose fingers were 15 um tall, so their far edge lay more than 15 um from the tap rail below the row. The sinks and the vbn diode now use 12.5 um fingers (125/6), at 20% more current a square, which the headroom allows.

**The crossing run stopped on a unit check.** The first `make crossings` with int1_fs_settle held at 1 mV failed that row at one corner, because signoff took the 0.0128 mV that int_step printed for a figure that had lost its unit prefix. The row was right, and the int_step bench of crossings/hackle_crossings.toml now lists int1_fs_settle_mv under as_printed, as the loop benches do for vx_err_mv. The whole crossing run was then repeated, and doc/crossings.md comes from that run.

**int2 output common mode with mismatch.** The int2 sinks carry the top PMOS current less the pair current. An error in the vbp mirrors (xmbp_n at 2/1, xmbp_p at 4/1) therefore reached them at twice its size, and the SC-CMFB moved cmc, and the outputs with it, by up to 28 mV over 30 seeds at tt. Every int2 mirror is now twice as long at the same W/L (NMOS fingers of 2/2 from the pin diode to the sinks, PMOS fingers of 8/2 in xmbp_p and xmtop), and the vbp branch runs at 4 uA, which costs 2.2 uA at tt. In `signoff run` of a copy of crossings/hackle_mismatch.toml that held only int_offset, with the old int1, the common mode over the same 30 seeds went from -18.6..+28.2 mV (sigma 12.4 mV) to -10.6..+6.4 mV (sigma 4.1 mV), while the int2_loop margins dropped by less than 3 degrees and the int_step figures moved by at most 0.12 mV. `make mismatch` with both new integrators is in doc/crossings.md.

## Quantizer

| what failed | cause | fix |
|---|---|---|
| signoff reported "no .subckt inversion" for hackle_preamp | the size reasons were written after a `*`, which ngspice only takes as a comment at the start of a line, so the words were read as extra nodes | size reasons follow a `$` |
| preamplifier tail at 0.227 V at ss_cold (W/L 40 pair, body at VSSA) | at -40 C the pair needs 0.68 V of Vgs at 2.5 uA, and doubling W/L only buys about 23 mV | pair W/L 160 with its body tied to the tail, so it needs a deep n-well in layout. The tail now sits at 0.318 V at ss_cold |
| trigger threshold moved against the preamplifier output under a VDDA step | a plain inverter threshold moves with about 40% of a VDDA step, while the preamplifier output moves with all of it | the trigger input is a PMOS against a 1 uA sink at the load's current density, so its threshold sits a fixed Vsg below VDDA like the balanced preamplifier output |
| decision 52 to 95 ns after a 10 mV step, longer than the lock | the preamplifier gain was about 45, so its output swung nearly rail to rail and slewed back at the 0.7 uA that 10 mV unbalances | a small diode load (a tenth of the load current) holds the gain near 10, and the decision now comes 44 to 54 ns after the step at every corner |
| lock window 46 and 54 ns at tt with a 65 fF delay capacitor | the delay stage discharges c1 faster than it charges it | capacitor 74 fF (6 by 6 um) |
| 92 uA from VDDA in power-down at tt | pbias floated at 1.2 V, which left the PMOS starve devices half on into the chain clamps | pbias is pulled to VDDA in power-down |
| still 92 uA in power-down after that | the preamplifier output was clamped to VSSA, which made it the source of xm2 while its gate sat at the input common mode, so current ran from xm3 through both pair devices | the output is clamped to VDDA by a PMOS, x is clamped low, and the bias diode is emptied by pd. The quantizer now draws 0.9 nA at ff_hot in power-down |
| the bounce bench ran into signoff's 10 minute limit with an even delay chain | the trigger never switched, so the threshold search found no crossing and the bounce runs were sized from a 1 s sentinel | the deck prints missed_transitions and stops when the trigger does not follow the threshold ramp or a reverse step 300 ns late, and the count script accepts that stop |

**What the lock buys.** doc/bounce_margin.md (`make bounce-margin`, outside CI) measures the margin of the quantizer with the lock and with the trigger's positive feedback held off by crossings/no_feedback.patch on a copy. Under a 150 mV bounce inside the window the trigger needs 1.25 to 1.9 mV of overdrive, against 3.1 to 5.6 mV without the feedback, and at 10 mV of overdrive it takes 333 to 495 mV of bounce, against 199 to 375 mV. The variant without feedback still meets the 150 mV row at every corner, so the bounce row alone does not show that the lock works. Four failures were met while building the record. The first deck kept every transient plot with all nodes and grew to about 1 GB, so it now destroys each plot and saves seven nodes. One pulse walk put falling-decision arrivals past the shorter falling window, so each decision polarity now has its own train and step. Steps of 5 ns missed the worst arrival of the variant without feedback (tt 396 against 375 mV, ff_hot 424 against 361 mV at 2.5 ns), so tt and ff_hot are rerun at 2.5 ns and searched again where that check fails, while ss_cold is not. At 0.625 mV of overdrive a held VDDA step slowed the decision from 66 to 93 ns at ff_hot, its return edge came before the decision, and the decisions fell into the next half period. That is kept as the failure at that overdrive.

## Model and its bench

model/hackle_model.sv updates both integrators once a clock with the switched-capacitor equations and finite OTA gain, lets each ph2 step settle as a two-pole loop with a kick and slewing, and times the quantizer's decision, lock and DFF edge in ns. model/bench.py measures its parameters at the corner from the decks benches/model_*.sp and the two loop decks, through signoff's header and cells, and model/agreement.py does the same for a DC conversion. The figures in this section come from `signoff sim` runs of those benches with hackle_int1 extracted, and from the whole sign-off run on the tree of be56769, unless an entry names another netlist.

**Our own ngspice runs stopped on the kit's models.** The first loop deck run by model/characterise.py ended with "Fatal: Dsub is negative" in an int2 sink. signoff's own runs start ngspice with `set ngbehavior=hsa` and `set ng_nomodcheck`, which the kit's models need. characterise.py now writes the same lines into the .spiceinit of its run folder.

**Parameters read as nothing.** The first model read its parameter file with a `case` on a string, which Icarus 13 rejects at run time with a VVP error and then carries on with the nominal values. A lock sweep gave the same SNDR for every window. The names are now compared in an if-chain, and an unknown name stops the run (tests/test_model.py).

**A failed side-by-side run could cancel the others.** model/characterise.py's at_once took its results from ThreadPoolExecutor.map, whose iterator cancels every run not yet started once one raises, so a run could be dropped unrun; tests/test_model.py's planted failure failed two of six pytest runs, and a scratch loop outside CI of 3000 calls, one failing and one good run each, dropped the good run 78 times. at_once now submits every run, waits for all and then raises the first failure in the order of the runs; the same loop dropped none.

**Slew rate from the steepest slope.** The largest ph2 step of int1 read 358 V/us as its steepest slope, which is the switch edge. A fit of the time to half the swing then gave 1.8 V/us, far below the bias. The waveform shows why: as ph2 closes, the input and DAC charge moves the virtual grounds at once, and the OTA outputs, loaded only by the CMFB capacitors, follow them the wrong way by 1.9 times the step at tt (0.56 times for int2) before they slew back at about 10 V/us (17 V/us for int2). The model now carries that kick, and model_step.sp measures the kick and the return slew between a quarter and three quarters of the way.

**No signal at ss_cold.** The first model run at ss_cold printed sndr_db = -3.7 with the signal at -331 dBFS. int2_loop gives 105.8 degrees of margin there, the two-pole loop then had a negative second pole, and the model's states went to NaN. A margin above 89 degrees is now taken as 89, which is a single pole in effect.

**Sampled noise too low at ss_cold.** .noise in the ph1 state gave 19.8 uV across Cs1 at ss_cold against 82.8 uV at tt. In the operating point the bootstrap capacitor has no DC path, so the boosted gate floats and the input switch sat off. model_noise.sp now holds each bootstrap capacitor at VDDA through 1 Gohm ties without noise, as each ph2 leaves it, which gives 69.8 uV at ss_cold (kT/C at -40 C).

**Mismatch sample.** The model bench first drew seed 7, which puts the int1 offset at 0.02 mV, 0.01 sigma from the mean, so it said nothing about offset. Seed 2 is used at every corner. model_offset.sp has the netlist order of int_offset.sp, so at tt it draws the same devices: int1 +2.40 mV (+1.1 sigma of the 30 seeds in doc/crossings.md), int2 -4.95 mV (-1.1 sigma). The quantizer threshold in model_quant.sp is -2.77 mV at tt, against -2.84 mV (+0.2 sigma) for the same seed in the bounce deck. Since the benches simulate int1 with its fingers merged (see Run times), each int1 device draws its mismatch once, with the kit's sigma for the whole device, in place of one draw a finger, so the same seed gives other draws. In scratch runs of model_offset.sp on the merged netlist at tt, seed 2 then put int1 at +0.68 mV and int2 at +0.51 mV (+0.3 and +0.1 sigma), which says little about offset. model_offset.sp now takes seed 13, the first of seeds 1 to 24 whose offsets at tt are at least those of the earlier sample with the same signs: int1 +2.59 mV (+1.2 sigma), int2 -10.3 mV (-2.2 sigma). The same draw gives +0.88 and -32.1 mV at ss_cold and +2.49 and -10.1 mV at ff_hot (the clean-clone run of 3b645d8). Over those 24 seeds the merged netlist gives int1 offsets with a sigma of 2.19 mV (2.24 mV over the 30 seeds of doc/crossings.md on Magic's netlist) and int2 offsets with 5.64 mV (4.62 mV). model_quant.sp holds only the quantizer, whose draws the merge does not change, and keeps seed 2, so its threshold, delay and lock are the same as before.

**Supply coupling read in reset.** model_offset.sp used to take the coupling from int1's output in reset under a 50 mV VDDA step, which gave 0.0189 FS/V at ss_cold against 0.00043 FS/V at tt, 44 times as much, on Magic's netlist of the former int1 with seed 2. At ss_cold the reset gate, with rst at 1.62 V, is 96 kohm with both ends at 0.9 V and 250 kohm at 0.93 V, where the virtual grounds sit in a reset ph2, against 0.2 kohm at tt, so Ci1 discharges with a time constant of one to three clocks. The switch edges of each reset clock leave a differential charge on Ci1 that this switch cannot clear, and at the end of a reset ph2 at ss_cold int1's output held 1.8 mV of it beside the OTA's 2.7 mV offset (seed 13, merged netlist). The step moved that balance of edge charge against a slow switch, not the OTA, and on Magic's netlist the read was still creeping by 20 uV a clock eight clocks after the step. How finely the edges are resolved also moves the balance, which is why the ss_cold figure moved by 31% with the step limit (Run times), and seed 13 read -1.05 mV/V at a 0.5 ns limit and -4.52 mV/V at 2 ns. At tt the reset switch settles each phase within nanoseconds, and the reset read moved only with the OTA's own offset. The offset that model_offset.sp still reads in reset at ss_cold has the same weakness (0.88 mV on the former int1, of which 1.8 mV of edge charge subtracts from a 2.7 mV offset), which this entry leaves as it is.

**Supply coupling while integrating.** benches/model_coupling.sp measures the coupling with int1 converting, so the clocks, the top-plate and DAC switches and the bootstrapped input switch all act on it. The input is zero and the bit alternates, as in model_step.sp, and the deck drives the phases and the bit from VDDA, as hackle_clkgen and the quantizer's DFF do. The bias, int1 and int2 sit on the same VDDA, as in the product. Two transients in the one deck step VDDA by -25 mV and by +25 mV in ph1 of clock 28, when the virtual grounds are within 40 mV of VREFP, and int1 is read at the end of ph2 of clocks 42 to 53 in both. The difference between the runs grows by a1 times the input-referred change each clock, so characterise.py divides its slope by a1, the 0.8 V full scale and the 50 mV between the runs. model_coupling.sp places int1 after the bias as model_offset.sp does, so seed 13 draws the same int1 devices. These runs on the former int1 set the deck's shape:

- The step kicks the common mode of the virtual grounds by 3.5 to 5.8 mV, which walks back as the virtual grounds do after reset, so the slope takes about 14 clocks to settle and the reads start there. At ss_cold clocks 54 to 71 still read 5% more than clocks 42 to 53.
- Each bit integrates the step differently (+22 and -31 uV a clock for 50 mV at ss_cold), so the slope is fitted to the means of pairs of clocks.
- The step also leaves a lasting jump on int1's output of 1.5 to 2.1 mV/V, printed as jump1_mv_v. Referred to the input it is (1 - z^-1)/a1 times that, which at 5 kHz is 15% to 22% of the per-clock term and in quadrature with it, so the model leaves it out.
- The coupling bends with the supply at ss_cold (-0.091 mV/V a clock for a +50 mV step alone, -0.127 for -50 mV), so the two runs sit either side of the corner's supply.
- At ngspice's default reltol the charge on the floating virtual grounds and CMFB capacitors wandered by 1 to 3 mV between the runs at tt, and the slope moved by up to 20%. The deck sets reltol to 1e-4.
- Against a 1 ns step limit, the deck's 2 ns limit reads 1.3%, 0.9% and 10% high at tt, ss_cold and ff_hot.

On the former int1 most of the coupling came from its extracted layout: without mismatch the deck read -0.131 and -0.156 mV/V a clock at tt and ss_cold on the merged netlist, against -0.005 on the schematic at tt. It gave -0.00059, -0.00074 and -0.00095 FS/V at tt, ss_cold and ff_hot with a stand-in for int2, against +0.00025, -0.0013 and +0.00016 FS/V from the reset read, and the SNDR did not move. With the redesigned int1 and int2 in place, the clean-clone run of ce50f31 gives -0.00069, -0.00064 and -0.00088 FS/V, and the ripple row -101.0, -100.3 and -98.7 dBFS. model_coupling.sp takes 71 to 74 s a corner with int2 in place, model_offset.sp stops after its reset read at 6.3 us, and the model bench takes up to 142 s a corner, against 72 to 77 s before.

**Delay-capacitor fault by corner.** With tests/faults/dh_delay_cap.patch applied to a copy of the project, `signoff sim` of the model bench at each corner gave a window of 697 ns and 73.6 dB at tt, 1128 ns and 65.1 dB at ss_cold, and 465 ns and 75.1 dB at ff_hot. The whole sign-off run of the fault, after the noise deck took its bootstrap ties, gave the same windows with 74.1, 65.1 and 75.1 dB. Only ss_cold catches the fault, as the design review expected. With nominal parameters the model already loses bits at a 500 ns window: a decision that the lock pushes late into one period delays the next one too, so the limit is below the 0.7 us that one isolated reversal allows.

**SNDR script reference.** The test of tools/sndr.py checks the SQNR of the ideal loop against the in-band power of its quantization error shaped by (1 - z^-1)^2. That transfer belongs to the error e = y - v2/(a1 a2), not to e = y - v2, and the reference reads it through a Hann window, because an unwindowed spectrum misread the in-band error by up to 1 dB at 1 kHz. The script reads 84.0 dB for the ideal loop from reset over 66560 samples, where the plan gave 84.8 dB. A record ten times longer reads 85.3 dB.

**int1's steps on transistors against the model.** `make step-check` (outside CI) runs int_step and the model bench at each corner with `signoff sim` on the merged extraction, then model/step_check.py feeds the model's own ph2 trajectory (model/trajectory_tb.sv calls the trajectory function of hackle_model.sv) with the parameters that the model bench measured at the same corner, from the start and end values of each transistor step. It compares how far int1's output still moves over the last 55 ns of ph2. The run on the tree of 93c8615 gave:

| corner | step | size (mV) | transistors, last 55 ns (mV) | model, last 55 ns (mV) | model short at the end (mV) | difference (mV) |
|---|---|---|---|---|---|---|
| tt | first after reset, d = 1 | -112.4 | -0.023 | 0.000 | 0.000 | -0.023 |
| tt | first after reset, d = 0 | 204.5 | 0.001 | 0.000 | 0.000 | +0.001 |
| tt | full scale, d = 1 to 0 | 316.8 | 0.002 | 0.000 | 0.000 | +0.002 |
| ss_cold | first after reset, d = 1 | -115.2 | -0.400 | -0.000 | 0.000 | -0.400 |
| ss_cold | first after reset, d = 0 | 200.5 | 2.050 | 0.000 | 0.000 | +2.050 |
| ss_cold | full scale, d = 1 to 0 | 317.2 | 0.030 | 0.002 | 0.000 | +0.028 |
| ff_hot | first after reset, d = 1 | -110.1 | -0.010 | 0.000 | 0.000 | -0.010 |
| ff_hot | first after reset, d = 0 | 206.5 | 0.001 | 0.000 | 0.000 | +0.001 |
| ff_hot | full scale, d = 1 to 0 | 316.3 | 0.001 | 0.000 | 0.000 | +0.001 |

The largest difference is 2.05 mV, at ss_cold on the first step after reset with the bit low. That step comes while the virtual grounds still walk from VCM toward VREFP, where the PMOS top-plate switches are slow (Integrators, First steps after reset are slow at ss_cold), and the model leaves that start-up out. On the full-scale step, 24 clocks after reset, transistors and model agree within 0.03 mV at every corner, and both settle within 0.03 mV of the end of ph2.

**Noise above the plan.** .noise in the ph2 state puts OTA1's in-band noise, referred to its input, at 24 to 27 uV over 39 Hz to 10 kHz, against the 8 to 11 uV that the plan gave the input pair's flicker noise alone. The per-clock white terms are 70 to 99 uV sampled on Cs1 in ph1 and 110 to 146 uV on the virtual grounds at the end of ph2. The model gives 76.1 to 79.1 dB against the 72 dB row and misses the 80 dB stretch row. A per-device summary of the same .noise run on the int1 schematic at tt (24.7 uV in all) puts 14.8 uV in each NMOS current sink (xmsink_p and xmsink_n, 10/1), 7.5 uV in each input device (100/1) and 5.4 uV in each top PMOS source. The sinks were sized for current and headroom, not for 1/f noise, so larger sinks are the way to the stretch row. That changes the drawn cell and was not done here. The redesigned OTA1 (Integrators) answers it.

**OTA1 noise before and after.** A per-device summary of the ph2 .noise run of model_noise.sp (ngspice's summary points), referred to OTA1's input as that deck refers it, on the merged extraction of each int1, in `signoff sim` runs of a copy of the deck with the summary added (6e2c5b5, and the layout of 8ab0271, whose totals the clean-clone run of ce50f31 repeats to the digit):

| device | 6e2c5b5, tt | this design, tt | this design, ss_cold | this design, ff_hot |
|---|---|---|---|---|
| each input device (100/1, now 250/2) | 7.8 uV | 4.5 uV | 4.1 uV | 4.9 uV |
| each sink (10/1 on cmc, now 125/6 on vbn) | 15.5 uV | 2.6 uV | 2.6 uV | 2.7 uV |
| each top (40/1, now 250/2.5) | 5.6 uV | 2.3 uV | 2.1 uV | 2.5 uV |
| each cascode, NMOS and PMOS | 0.25 and 0.13 uV | 0.16 and 0.11 uV | 0.19 and 0.10 uV | 0.14 and 0.13 uV |
| the tail | common mode | common mode | common mode | common mode |
| OTA1 in band | 25.8 uV | 8.0 uV | 7.5 uV | 8.7 uV |

The 6e2c5b5 column also gives 24.0 uV at ss_cold and 27.3 uV at ff_hot. The deck refers the output noise to the input by Ci1/(Ci1 + Cs1), which leaves out the pair's gate capacitance on the virtual grounds, so the figures read somewhat high, more so for the larger pair.

## Layout of the first integrator

layout/hackle_int1.py draws the cell from layers. Devices sit in rows of groups (substrate, an n-well of one net, or MIM capacitors), each row with a channel of met2 tracks above it, one track a net. Every contact stripe and gate pad rises on met1 to its net's track. Nets that leave a row run on met4 spines right of the rows, and the Cs1/Ci1 array lies right of the spines. The failures below came from the kit's KLayout deck, Magic's full rules and the first simulations of the extracted cell.

**Implant spacing inside the split pairs.** The cascode pairs are drawn as three diffusions (ABBA with breaks), and each diffusion had its own nsdm or psdm, 0.25 um apart (nsdm.1 and psdm.1 want 0.38 um). Each device group now has one implant over all its diffusions.

**Array lines across the spine pads.** The met3 lines that carry the top plates and the bottom-plate collectors into their spines crossed the met3 landings of channel tracks on other spines (met3.2), and at vx_n two via3 overlapped. The script now raises the array in 50 nm steps until no line passes within 0.6 um of a landing, which takes 4.65 um in the committed layout.

**MIM spacing in Magic.** Magic wants 1.34 um between a capm and any met3 of another capacitor, where the KLayout deck asks 0.5 um of met3 that does not touch a capm. The bottom-plate tabs that reach left across a column gap came within 0.64 um of the neighbour's capm. The column tracks now start 1.45 um from the left plate.

**Latch-up distance.** With taps at the ends of each row only, the middle of the 55 um input pair lay more than 15 um from a tap (Magic's LU.2 and LU.3). Every group now has a tap rail under its devices, joined to its end taps.

**The bootstrapped switch lost its boost after extraction.** The first extracted cell passed DRC and LVS and kept 85 degrees of margin, but convert at ss_cold gave an error of 0.109 of full scale, and int_step showed the d = 1 step at -22 mV instead of -118 mV. The bootstrap PMOS devices, the NMOS switches and the bootstrap capacitor sat in three rows, so by_p, bg_p and bx_p each ran through a spine and collected about 45 fF. The boost fell from 1.35 V to about 0.9 V at ss_cold, the input switch stayed near threshold, and the bottom plate of Cs1 floated up to VDDA in ph1 when the top plate was pulled to VREFP. The CMFB capacitor nodes (crp_o, crp_c) had 70 fF each for the same reason. Each bootstrapped switch now sits in one row with its capacitor and both its wells, and the CMFB switches share a row with their capacitors, which leaves 16 to 20 fF on the boosted nodes and 30 fF on the CMFB nodes. On the extracted cell, `signoff sim` of int_step at ss_cold then gives -115 and -120 mV for the d = 1 steps (schematic -118 and -120 mV), and convert at ss_cold an error of 0.0029 of full scale.

## Run times

**The convert bench ran over 3 minutes.** One convert run at ss_cold took 3 min 30 s (wall clock, one ngspice thread, beside one other run on this 8-CPU machine) with `.tran 5n 73.2u` and the Sparse solver. Most of the time is device evaluation at the switch edges: a 30 us run took 16 400 accepted and 3 800 rejected time points and 5.3 Newton iterations per point. A 20 ns step limit made no difference (3 min 47 s), because the edges set the step. KLU in place of Sparse cut the factor time by half and the run to 2 min 39 s at ss_cold and 2 min 44 s at tt, with wake_us, power_mw and error_fs unchanged to four digits. The deck now sets `.option klu` (it has no .noise analysis, which KLU breaks).

The integrator peaks first came from the raw waveform, and two runs that differed only in the solver gave v1_peak_fs of 0.79 and 1.02 at tt, because switch edges put spikes on the outputs. The deck now reads v1 and v2 at the end of each ph2, as it reads the bits, which gives 0.40 and 0.29 of full scale at tt for an input of +0.25.

CI's own duration on this machine (8 CPUs) was 17 min 4 s for .ci/run on a clean clone with an empty HOME, of which `signoff run` took 17 min, with eight ngspice runs at a time. It makes 39 convert runs, and the mismatch samples of dc_transfer are most of them.

**The extracted int1 slows convert.** One convert run at ss_cold took 375 s of CPU with the extracted int1 against 264 s with its schematic, both on a loaded machine. Magic's netlist has one device a finger (202 MOS instances against the schematic's 80), and device evaluation dominates the run. A copy of the netlist with the fingers merged back into nf took 299 s, but sign-off would then simulate the project's own extraction instead of Magic's, so it was not adopted. signoff's `extracted` key later made that possible, and the benches now simulate a merged netlist (below). With the drawn cell, .ci/run on a clean clone with an empty HOME took 25 min 13 s on 8 CPUs (make test 1511 s) and 182 CPU-minutes of user time, with signoff/hackle_int1.toml running beside signoff/hackle.toml.

**CI passed its half hour with the model.** The model, agreement, logic and flow benches took .ci/run on a clean clone with an empty HOME to 39 min 46 s on 8 CPUs (make test 2385 s) and 253 CPU-minutes, against the 30 minutes that CI aims at and inside its 120. The nine agreement runs each carry a conversion on transistors and a step run, about 10 minutes in a row each, and the planted delay-capacitor fault reruns the model bench at the three corners after the spec, which adds about 5.5 minutes at the end.

**CI over its half hour: where the time went.** Measured on this machine (8 CPUs, AMD EPYC; the earlier figures in this section were taken on 8-CPU machines that need not have been this one) from .ci/run on a clean clone of 7d1c1ab with an empty HOME and nothing else running: 31 min 58 s, 200.8 CPU-minutes of user time (make test 1917 s, of which the spec step of hackle.toml took 1612 s and its faults 289 s). A first such run, which shared the machine with up to three profiling runs for most of its time, took 34 min 8 s and 203.4 CPU-minutes. Run-minutes below are each run's wall time from its deck to its last file, with eight runs at a time, which is close to its CPU time.

The 39 convert runs and the nine conversions inside the agreement runs were 85% of the run-minutes. One convert run at ss_cold, +0.25 of full scale, rerun alone with ngspice's `rusage all` (Magic's netlist): 217 s of CPU, 2461 equations, 42 868 accepted and 10 739 rejected time points, 229 400 Newton iterations (4.3 a time point). Of the analysis time, 63% went into device evaluation and matrix load, 16% into LU factoring (KLU), 4% into solving, 3% into the truncation-error estimate and 15% elsewhere, which ngspice's accounting does not split (the event-driven bridges, the co-simulated sequencer and the step control are in it). The run takes 104 accepted points a clock period in power-down, 225 during the wake-up and 238 while converting. Of those 238, 81 fall in the 20 ns after CLK rises and 79 in the 20 ns after it falls, where the bench's 1 ns clock edge arrives, the phase generator drives its eight 1 pF outputs and the integrators' switches follow, and the median step there is 0.15 ns. The other 58 fill the 350 ns between, at the deck's 5 ns step limit. The deck saves 11 vectors; what is saved was not varied.

Inside the model bench (144 to 149 s a corner), model_step took 70 to 72 s, model_offset 48 to 49 s, the two model runs in Icarus 13 to 14 s, the two loop decks 4 to 6 s, model_quant 6 s and model_noise 1 to 2 s. Each agreement run (276 to 293 s) spent 79 to 84 s in the loop decks, model_step and model_quant, and 195 to 211 s in its conversion. The faults took 289 s at the end, all of it dh_delay_cap, whose model bench runs its three corners two at a time (signoff gives each of the four faults two of the eight cores). dh_even_chain reruns bounce at three corners, but each of those runs stops after its first threshold ramp, where the even chain never switches, and takes 6 s. bias_startup_dead takes 2 s and reset_count less than 1 s. signoff/hackle_int1.toml takes about 20 s beside it. signoff starts the runs in the order of the rows, with the locked limits file first, and the project cannot change that order, so the nine agreement runs start last, eight at once and the ninth when one of the others ends.

Attempts, each on one conversion at ss_cold, +0.25 of full scale, or on the model's block decks, compared with the runs before:

| attempt | CPU time | figures | kept |
|---|---|---|---|
| int1's extraction with its fingers merged back into one instance a device (layout/merge_fingers.py: 206 fingers as 84 devices, `m` and `mult`, junction areas and perimeters summed) | one conversion 160 s against 217 s (-26%); 1851 equations against 2461 | the same 42 909 accepted time points to 0.1%, the same bits and wake-up time, power 0.129368 against 0.129363 mW | yes |
| a 20 ns step limit in convert, beside the merge | 147 s (-8%) | 34 459 accepted and 11 175 rejected points; another bitstream (error 0.00048 against 0.00096) and v1_peak_fs 0.394 against 0.419 | no: a small gain, and a long step across the end of a lock window once flipped the quantizer (Open points, Integrators) |
| `.option method=gear` in convert, beside the merge | 237 s (+48%) | 65 661 accepted and 23 009 rejected points; error 0.0024 | no |
| model_step at a 2 ns step limit in place of 0.5 ns | 18 s against 48 to 50 s at each corner | kick1 and kick2 move by 0.27% and 0.49% at tt, 0.28% and 0.04% at ss_cold, 0.65% and 0.87% at ff_hot; the slew rates by 0.25% at most. A 0.25 ns limit moves the kicks by 0.15% and 0.32% at tt against 0.5 ns | yes |
| model_offset at a 2 ns step limit in place of 0.5 ns | 11 s against 30 s | the offsets move by up to 2.7%, but the coupling at ss_cold moves from -7.01 to -4.86 mV/V (31%) | no: that figure is sensitive to the run, for a reason not found |

No ngspice tolerance or option and no bench source, row, sample, corner, input or fault was changed; model_step's step limit is the one change to a deck. signoff/hackle.toml names the merged netlist as hackle_int1's extraction (`extracted`), and signoff checks that it matches the schematic and holds at least half of Magic's capacitance. `make merged` builds it from `signoff extract` and layout/merge_fingers.py, and it is never committed. signoff/hackle_int1.toml and the records in crossings/ still simulate Magic's own netlist. Each merged device carries `m`, which ngspice multiplies, and `mult`, with which the kit draws one mismatch value for the whole device with the spread of the fingers' average, since the kit's sigma falls as the square root of W L mult. An nf device was not used: ngspice splits it into fingers of the right width, but the kit's corner shifts read its whole width, which moved the current by 1.3 to 2.3% at ss in a scratch run, while `m` and `mult` gave the per-finger netlist's current exactly.

**CI inside its half hour.** .ci/run on a clean clone of 3b645d8 with an empty HOME, on the same machine with nothing else running: 21 min 15 s and 140.0 CPU-minutes of user time (make test 1274 s: spec 1114 s, faults 144 s), with SIGNOFF PASS for both configurations and every fault caught. A second such run, of 3459adf (documents, plots and one test's helper changed), gave the same figures in every row to the digit, in 20 min 49 s and 138.2 CPU-minutes (make test 1248 s: spec 1095 s, faults 138 s).

| bench | runs | before: run-minutes, longest run | after: run-minutes, longest run |
|---|---|---|---|
| convert | 39 | 135.3, 233 s | 97.1, 161 s |
| agreement | 9 | 42.7, 293 s | 26.9, 188 s |
| model | 3 | 7.3, 149 s | 3.8, 77 s |
| bounce | 3 | 6.9, 209 s | 7.0, 218 s |
| flow | 1 | 1.1, 65 s | 1.1, 66 s |
| clkgen | 3 | 0.8, 17 s | 0.8, 16 s |
| powerdown | 1 | 0.2, 14 s | 0.2, 11 s |
| int1_loop | 3 | 0.2, 4 s | 0.1, 3 s |
| int2_loop, bias_startup, logic | 7 | 0.2, 1 s | 0.1, 1 s |
| every run of the spec step | 65 | 194.5 | 137.2 |

| step | before | after |
|---|---|---|
| spec step of hackle.toml | 1612 s | 1114 s |
| faults of hackle.toml | 289 s (dh_delay_cap) | 144 s (dh_delay_cap 143 s) |
| make test | 1917 s | 1274 s |
| .ci/run, wall | 31 min 58 s | 21 min 15 s |
| .ci/run, user CPU time | 200.8 CPU-minutes | 140.0 CPU-minutes |

The conversions are 26 to 28% cheaper from the merge alone: convert's run-minutes fall by 28% and the agreement runs' conversions from 195 to 211 s to 144 to 159 s. The model bench halves (72 to 77 s a corner, model_step 18 to 19 s, model_offset 30 to 32 s), and with it the faults' tail. bounce, flow, clkgen and the loop decks did not change. The agreement runs still end the spec step: the last one ended 109 s (before) and 105 s (after) later than every other run.

Figures before and after, from the two clean-clone runs. The rows on the three nominal conversions (function_tt, function, wakeup, active_power) and on the loop, bias, bounce, clock and power-down benches agree within 0.2%. Four of the twelve nominal conversions (convert at ss_cold and ff_hot, agreement at tt +0.5 and ss_cold 0) gave a bitstream that departs from the earlier one late in the run. The merged netlist has fewer equations and takes a slightly different set of time points (42 909 against 42 868 accepted at ss_cold), so its solutions differ in their last digits, and the loop can carry that into a bit. It moved one mean: agreement at tt, +0.5, transistor mean 0.4976 before and 0.4990 after, which takes that dc_diff_fs from 0.0014 to 0.0000.

| figure | before | after | why |
|---|---|---|---|
| dc_transfer, worst of 36 | 0.0053 (ff_hot, -0.5, sample 2) | 0.0038 (ss_cold, -0.5, sample 4) | other mismatch draws: each merged device draws once |
| dc_transfer, mean of 36 | 0.0018 | 0.0016 | the same |
| model_agreement, worst | 0.0019 (ff_hot, -0.5) | 0.0019 (ff_hot, -0.5) | |
| sndr tt / ss_cold / ff_hot | 78.9 / 76.1 / 79.1 dB | 79.5 / 75.8 / 78.8 dB | see below |
| ripple_stretch tt / ss_cold / ff_hot | -97.5 / -74.6 / -97.1 dBFS | -96.6 / -83.9 / -98.7 dBFS | the coupling in the new integrator draw: 0.0189 against -0.0013 FS/V at ss_cold |
| int1 / int2 offset in the model, tt | +2.40 / -4.95 mV (seed 2) | +2.59 / -10.3 mV (seed 13) | Mismatch sample, in Model and its bench |
| kick1, kick2 at tt | 1.902, 0.560 | 1.907, 0.563 | model_step's step limit |
| dh_delay_cap: sndr at tt / ss_cold / ff_hot | 74.1 / 65.1 / 75.1 dB | 73.9 / 66.1 / 75.7 dB | caught at ss_cold both times |

The SNDR moves by up to 0.56 dB. Running the model with the earlier parameters and only the step figures taken from the new run gives 79.4, 75.8 and 79.1 dB, and with only the offsets and coupling taken, 79.0, 76.1 and 78.8 dB. That is no trend in the figures: the SNDR of one 66 560-sample record moves by as much for any small change. Scaling kick1 alone by 1.0001 or 0.9999 moved it from 78.91 to 78.82 and 79.30 dB at tt, and four other noise seeds spread it over 0.88 dB at tt and 0.96 dB at ss_cold.

**CI with the redesigned integrators.** .ci/run on a clean clone of ce50f31, in a folder whose path holds capital letters, with an empty HOME, on this machine's 8 CPUs with nothing else running: 24 min 20 s and 155.9 CPU-minutes of user time (make test 1458 s: spec step of hackle.toml 1168 s, its faults 275 s), with SIGNOFF PASS for both configurations and every fault caught. Against the 21 min 15 s and 140.0 CPU-minutes of 3b645d8, the model bench doubled (model_coupling.sp with int2 in place, about 72 s a corner), and dh_delay_cap, which reruns it at three corners two at a time after the spec step, took 275 s in place of 144 s. The conversions took 103.2 run-minutes against 97.1 (the longest 167 s against 161 s), and the project's row on the common mode at reset release added one int_step run (135 s). Run-minutes per bench are in the README.

**Compiled logic in our own decks.** model/agreement.py wrote the compiled sequencer's absolute path into its own conversion deck through $ROOT. ngspice lowercases the path in a d_cosim model's sim_args, so in a clone under a folder with capital letters vvp could not open the file, eight agreement runs failed and the ninth hung in the co-simulation shim until the bench's limit. signoff's own decks were not affected, because it copies the compiled logic into each run folder under a relative name. model/characterise.py now does the same for every deck it assembles, and a missing file stops the bench at once with a message that names `make rtl` (tests/test_model.py). The clean-clone run above was made under /tmp/ci/Clean_Clone.

**CI with the decimator over its half hour.** .ci/run on a clean clone of 8fce11d under /tmp/ci/Clean_Clone, with an empty HOME, on this machine's 8 CPUs with nothing else running, ended in SIGNOFF PASS for both configurations with every fault caught, dec_width among them, but took 32 min 31 s and 171.1 CPU-minutes (make test 1950 s: spec step of hackle.toml 1510 s, its faults 422 s). Two things set the wall time. The first word was then a bench of its own, a 180 us conversion at tt (422 s) with project rows only, and signoff starts the runs of the locked rows first, so it started 1086 s into the spec step and ended 198 s after every other run. The fifth fault left each fault one core, because signoff shares the eight cores among the faults, so dh_delay_cap ran the model bench at its three corners one after another, each with its block runs in a row. Two changes followed. The convert run at tt and +0.25 of full scale, which the locked function_tt row starts among the first, now goes on to the first word, so the word rows share it and the separate run, whose first 73 us repeated that conversion, is gone. The model bench runs its block decks three at a time, longest first, each in a folder of its own, which took one model run at ff_hot from about 145 s to 95 s in a `signoff sim` beside a conversion, with every figure unchanged to the printed digit. No row, sample, corner, input or fault was dropped.

**CI with the decimator inside its half hour.** .ci/run on a clean clone of 04b9e14 under /tmp/ci/Clean_Clone, with an empty HOME, on the same machine with nothing else running: 27 min 56 s and 168.6 CPU-minutes of user time (make test 1675 s: spec step of hackle.toml 1394 s, its faults 263 s), with SIGNOFF PASS for both configurations and all six faults caught. These are the figures before the input multiplexer. The conversion at tt and +0.25 now runs for 426 s from the start of the spec step, the five faults took 263 s (dh_delay_cap's three model runs took 86 s at tt and 168 and 174 s at ss_cold and ff_hot, which overlapped), and the spec step ends on the flow, which starts 1124 s in and runs 268 s against 67 s for the sequencer alone. Against the first run of the decimator, the run-minutes of the spec step fell from 164.8 to 162.4. The worst dc_transfer moved from 0.0029 (ff_hot, +0.5, sample 3) to 0.0024 (tt, +0.5, sample 3): the macro netlist gained the new pins, bridges and loads, the solver takes other time points, and the loop can carry that into a bit, as the finger merge did (above).

**CI with the multiplexer over its half hour.** .ci/run on a clean clone of 8014d68 under /tmp/ci/Clean_Clone, with an empty HOME, on this machine's 8 CPUs with nothing else running: 32 min 40 s and 219.6 CPU-minutes of user time (make test 1959 s: spec step of hackle.toml 1674 s, its faults 263 s), with SIGNOFF PASS for both configurations and all seven faults caught, mux_gate among them. Before the multiplexer (04b9e14, above) it took 27 min 56 s and 168.6 CPU-minutes. The spec step's run-minutes rose from 162.4 to 211.9: convert from 112.0 to 139.9 (the longest run, tt at +0.25 to the first word, from 426 s to 530 s), agreement from 28.5 to 34.3, and the new scan and crosstalk runs took 12.9 and 1.8. The plan costed the step at about 55 CPU-minutes, and it took 51. The faults took the same 263 s, as dh_delay_cap's model runs set them, and mux_gate's three crosstalk runs took about 2 CPU-minutes beside them.

Three attempts at savings, none of which drops a row, sample, corner, input or fault. The first two are in the run above.

| attempt | measured on | gain | figures | kept |
|---|---|---|---|---|
| device bypass (`.option bypass=1`) in convert and scan | one convert run at ss_cold, +0.25, with the first multiplexer, three runs at once; and one at tt, +0.5 | 191 s against 222 s of CPU (-14%); 191 s against 220 s at tt | wake_us the same to the printed digit, power 0.20186 against 0.20196 mW, mean 0.24952 against 0.24904 (one step of the triangular mean) | yes |
| the scan's channel change 2.9 us after VALID in place of 17.8 us | the scan deck at tt | 96 us of simulation in place of 111 us (-14%); 259 s with the bypass against 333 s for the first deck without it | channel_change_us 19.728 us and channel_change_fs 0.000962 in both | yes |
| device bypass in bounce | one bounce run at ss_cold | 194 s against 222 s (-13%), about 1.3 CPU-minutes over the three corners | lock_ns 99 and 121.2 ns against 96 and 120.2 ns, decision_ns 59.2 against 59.2 and 60.2 ns | no: the lock window moved by up to 3 ns for a small gain |

Without the first two, by the same ratios, the spec step would have taken about 30 more run-minutes. What is left is the multiplexer's share of every conversion: 112 devices, each with about five internal nodes, in the 39 convert runs, the nine agreement runs and the three scan runs. The plan's other choice, one bootstrap capacitor a side steered to the selected switch, would add about half as many devices, but the multiplexer keeps a charged bootstrap on every unselected switch, eight held in power-down, and that alternative was not tried. So CI stays over its 30 minutes and 175 CPU-minutes, with the best figures above, and signoff/pending says so (ci_time).

**CI at 41 minutes: the profile again.** .ci/run on a clean clone of c0db936 under /tmp/ci/Base_Run, with an empty HOME, on this machine's 8 CPUs with nothing else running: 41 min 21 s and 274.3 CPU-minutes of user and system time (16 305 s and 152 s; make test 2480 s: spec step of hackle.toml 2153 s, its faults 301 s), with SIGNOFF PASS for both configurations and all seven faults caught. An earlier clean-clone run of the same commit on an 8-CPU machine of the same kind took 36 min 29 s and 249.4 CPU-minutes, and on this machine one identical conversion deck took 262.8 s of CPU at 15:30 and 308.2 s at 18:23 of the same day. The same work therefore moves by a tenth to a fifth between runs, and the comparisons below are made between runs started in one batch, or on Newton iterations and time points, which do not depend on the machine.

One run of each bench that costs more than 2 run-minutes, with ngspice's `rusage all`, at ss_cold (+0.25 of full scale where the bench has an input), on this machine before its restart (below), the convert run alone:

| run | CPU | equations | Newton iterations | time points accepted / rejected |
|---|---|---|---|---|
| convert | 263 s | 2569 | 239 005 | 43 931 / 11 297 |
| agreement (its conversion; model_step 27 s, the loop and quantizer decks the rest) | 310 s | 2569 | 236 422 | |
| scan | 329 s | 2569 | 311 590 | 57 669 / 14 432 |
| bounce | 248 s | | | |
| int_step | 156 s | | 111 657 | 35 528 in all |
| model (model_coupling 39 s, model_offset 29 s, model_step 26 s of analysis) | 166 s | | | |

The flow took 335 s of CPU, signoff/hackle_int1.toml about 41 s and pytest about 30 s.

While converting, the convert run takes 243 accepted time points a clock period: 83 in the 20 ns after CLK rises, 82 in the 20 ns after it falls, and 78 at the deck's 5 ns step limit between. After CLK rises, ph2 falls 3.3 ns and ph1 rises 9.3 ns later, and the switches of both integrators and the multiplexer follow; after CLK falls (195.1 ns into the period at ss_cold), ph1 falls at 199.0 ns, the retimed bit moves at 200 ns and ph2 rises at 205.2 ns. Every one of those edges sets the step on its own, so the points follow the edges and not any one device.

A scratch profile of the first 40 us of the same run (power-down, wake-up and 7 us of conversion). The CPU times were taken with other runs beside them and compare only roughly; the counts of iterations and points do not depend on the load.

| deck | Newton iterations | accepted / rejected | CPU |
|---|---|---|---|
| c0db936 as it was | 125 169 | 23 278 / 5 870 | 145 s |
| reltol 2e-3 | 95 198 | 17 556 / 3 099 | 120 s |
| reltol 1.5e-3 | 107 950 | 20 184 / 4 010 | |
| xtrtol 14 | 95 574 | 17 525 / 3 052 | 111 s |
| chgtol 3e-14 | 106 328 | 19 248 / 3 983 | |
| chgtol 1e-13 | 82 655 | 15 145 / 1 747 | 98 s |
| reltol 2e-3 and chgtol 3e-14 | 79 353 | 14 579 / 1 304 | 88 s |
| abstol 1e-11 and vntol 1e-5 | 122 929 | | |
| clock generator without the ph1e and ph2e drivers | 118 044 | 22 012 / 5 411 | 134 s |
| the same with reltol 2e-3 | 88 705 | 16 910 / 2 727 | 96 s |
| the multiplexer's unselected channels cut out (a diagnostic, not a design) | 126 299 | 23 278 / 5 870 | 117 s |

The last line says where a point's cost lies: with 2107 equations in place of 2569 the same points cost 19% less, because a device is evaluated at the first Newton iteration of every point, even with bypass, whether or not it moves. A shared bootstrap a side, the multiplexer of the plan's other choice, would take out about half of those devices, for about 10% of a conversion; it was not built, because ci_time had used its three attempts (below). chgtol 1e-13 moved the ph1 edges by up to 0.5 ns, and the trigger's internal nodes carry charges of that order, so chgtol was not taken further. xtrtol 14 gave about what reltol 2e-3 gave and was not taken further either.

Attempts, each with every figure that a row reads compared before and after at all three corners on the same inputs and samples, and the trigger's decisions inside a lock window counted in every conversion (tools/lock_count.py, which convert, scan and agreement now print as trigger_decisions and lock_transitions):

| attempt | gain | figures | kept |
|---|---|---|---|
| the clock generator without its ph1e and ph2e drivers, which reach no device (Clock phases); clean-clone run of 334891c under /tmp/ci/Run_A | 6% of a conversion's Newton iterations in the 40 us profile, 22 of 2569 equations | every row met; phase_gap and phase_gap_21 3.02 and 2.95 ns against 3.14 and 3.08 ns at ff_hot; the conversions give other bitstreams (below) | yes |
| reltol 2e-3 in convert and scan; clean-clone run of fed9f3c under /tmp/ci/Run_B | a whole conversion at ss_cold, +0.25, 167 945 Newton iterations against 226 684 at 1e-3, and at ff_hot, +0.5, sample 1, 151 723 against 205 385 (-26%), in one batch; CI 40 min 35 s and 262.1 CPU-minutes, on the machine of the baseline | every row met, but 16 decisions inside a lock window in 13 of the 51 conversions against 11 in 10, and every ff_hot mean moved down (table below) | no: a shift of about -0.003 of full scale at ff_hot is an error of the simulation in the figure that the rows judge |
| reltol 1.5e-3 in convert and scan; clean-clone run of 573a5ac under /tmp/ci/Run_C | convert's run-minutes 103.3 against 122.8 at 1e-3 (-16%), agreement 26.6 against 31.8, scan 9.9 against 12.3, on the same machine on the same evening; CI 27 min 7 s and 173.9 CPU-minutes | every row met; 17 decisions inside a lock window in 13 conversions against 11 in 10; dc_transfer's worst 0.0058 (ff_hot, 0, sample 1, with three of them) against 0.0038; ff_hot means up to 0.0068 of full scale from the 1e-4 reference, where 1e-3 stays within 0.0024 (table below) | no: the gain is a sixth of the conversions, and it buys more decisions inside the window, the behaviour that sets this quantizer apart, and means that err to one side at ff_hot |
| the convert runs end 67 ns after their last bit is read, and the run to the first word 0.37 us after the word is read (in place of 0.6 and 7.5 us), with attempt 2 | about 1% of convert's run-minutes | the same: nothing is read after the new ends, and a run is the same up to its end | yes |

The before side of attempts 2 and 3 is `signoff run signoff/hackle.toml --only spec` in a copy of 573a5ac with reltol set to 1e-3 in benches/convert.sp and benches/scan.sp (/tmp/exp/r1e-3), which gave the function, dc_transfer, wakeup, active_power, model_agreement and word_tt figures of Run_A to the printed digit and the same 11 decisions inside a window, since the end trims change nothing that is read. The conversions below at ff_hot were run again outside CI with reltol 1e-4 as the reference (about 430 s of CPU each). The first four are the nominal conversions of `signoff sim signoff/hackle.toml convert --corner ff_hot` with the other inputs typed into copies of its deck, on the tree of fed9f3c with reltol set in each copy; the others are runs of the clean-clone runs, each rerun from its own deck. Each figure is the triangular mean less the input, in full scale, with the decisions inside a lock window in brackets.

| conversion | reltol 1e-4 | 1e-3 | 1.5e-3 | 2e-3 |
|---|---|---|---|---|
| ff_hot, -0.5, nominal | -0.0005 (0) | -0.0005 (1) | 0 (0) | -0.0034 (1) |
| ff_hot, 0, nominal | -0.0010 (0) | 0 (0) | 0 (0) | -0.0024 (0) |
| ff_hot, +0.25, nominal (function) | -0.0010 (0) | -0.0005 (1) | -0.0010 (0) | -0.0043 (1) |
| ff_hot, +0.5, nominal | -0.0010 (0) | -0.0010 (0) | +0.0010 (0) | -0.0034 (3) |
| ff_hot, -0.5, sample 1 | -0.0010 (0) | +0.0014 (0) | +0.0005 (1) | |
| ff_hot, -0.5, sample 2 | -0.0014 (0) | +0.0005 (0) | 0 (1) | |
| ff_hot, 0, sample 1 | -0.0010 (0) | +0.0014 (0) | +0.0058 (3) | |
| ff_hot, 0, sample 2 | -0.0010 (0) | -0.0024 (0) | +0.0038 (2) | |
| ff_hot, 0, sample 3 | -0.0019 (0) | -0.0034 (0) | 0 (1) | |
| ff_hot, +0.5, sample 1 | -0.0005 (0) | -0.0019 (0) | +0.0029 (0) | |
| ff_hot, +0.5, sample 2 | -0.0019 (0) | -0.0038 (1) | +0.0005 (2) | |
| ss_cold, +0.5, sample 2 | -0.0014 (0) | -0.0038 (0) | 0 (1) | |

Against the reference, 1e-3 errs by -0.0024 to +0.0024 of full scale and by nothing on average over these twelve, which is a different bitstream and no more: a 1-bit loop carries any difference of the solution into its later bits, and the triangular mean of 128 bits moves by a few of its 0.00048 steps. 1.5e-3 errs by 0 to +0.0068, +0.0023 on average, and most where it took several decisions inside a window; 2e-3 by -0.0014 to -0.0033 on the four where it ran. The eight sample runs were picked for their decisions or their shift at 1.5e-3, so that column is the worst of it; over all 17 ff_hot conversions of CI the mean error moved from -0.0008 (1e-3) to 0.0000 (1.5e-3), and at tt and ss_cold from -0.0014 to -0.0018 and from -0.0019 to -0.0009. Where no decision falls inside a window, the looser tolerances give other bitstreams of the same spread as 1e-3.

**Decisions inside a lock window.** A trigger transition while the lock of the previous decision still holds is what the lock exists to prevent, so every conversion now counts them. At reltol 1e-3 11 of 4689 decisions fell inside a window, in 10 of the 51 conversions, at every corner, all in ph2 between 240 and 340 ns into the period, where v2 swings back after the DAC's step. One of them (tt, +0.5, sample 1, at 47.46 us) was run again with the step held to 0.25 ns around it by a dummy source whose breakpoints leave the trajectory the same up to there: v2 then settled at +188 mV, the trigger held and the window ended as it should. With the deck's own steps, the solver took a 3.2 ns step across the trigger's switching, v2 was kicked to +282 mV and then fell to -131 mV, and the trigger flipped back while the lock was still high. These decisions are therefore the solver's, a long step across a fast node, and not the circuit's; the reference at 1e-4 took none in its twelve runs. The counts stay printed as figures, and no row holds them: at ngspice's default tolerance one conversion in five has one (Open points, Integrators).

**Rows on the lock count that failed.** The count first came with four project rows that held it at zero: lock_function and lock_dc on convert, lock_agreement and lock_scan. In the clean-clone run of 334891c (Run_A) the three on conversions failed, with the solver's decisions above, and lock_scan passed. The cause is the solver's long step across the trigger, not the circuit, and a row at zero would need every conversion at a step that never crosses it, the gear or step-limit runs of Open points (Integrators) at about 1.5 times the time. The four rows were taken out before they landed (fed9f3c), and the figures are printed in every conversion instead.

**CI after.** .ci/run on a clean clone of 59fabe7 under /tmp/ci/Run_D, with an empty HOME, on this machine's 8 CPUs with nothing else running: 29 min 33 s and 194.7 CPU-minutes of user and system time (11 624 s and 58 s; make test 1772 s: spec step of hackle.toml 1480 s, its faults 272 s), with SIGNOFF PASS for both configurations and all seven faults caught. Its conversions gave the figures of the 1e-3 copy above to the digit: the same 51 means, 4689 decisions and 11 inside a window. It ran on the machine of the baseline after a restart, and the benches that did not change ran about a fifth faster than in the baseline run (bounce 8.2 against 10.3 run-minutes, model 5.8 against 7.9, flow 4.9 against 5.6, int_step 2.2 against 2.4, crosstalk 1.7 against 2.1), so most of the fall from 274.3 CPU-minutes is the machine's: scaled by those benches, the same commit would take about 240 CPU-minutes in the baseline's state. What was kept takes 5 to 8% of the Newton iterations off a whole conversion (in one batch at ss_cold, +0.25, 226 684 against 239 005, and at ff_hot, +0.5, sample 1, 205 385 against 222 636).

| bench | runs | c0db936 (Base_Run): run-minutes, longest run | 59fabe7 (Run_D) | 573a5ac, reltol 1.5e-3, not kept (Run_C) |
|---|---|---|---|---|
| convert | 39 | 176.6, 696 s | 118.5, 440 s | 103.3, 380 s |
| agreement | 9 | 44.7, 328 s | 30.9, 226 s | 26.6, 190 s |
| scan | 3 | 17.8, 381 s | 11.5, 237 s | 9.9, 202 s |
| bounce | 3 | 10.3, 293 s | 8.2, 238 s | 8.1, 238 s |
| model | 3 | 7.9, 163 s | 5.8, 118 s | 5.9, 120 s |
| int_step | 1 | 2.4, 147 s | 2.2, 133 s | 2.2, 132 s |
| crosstalk | 3 | 2.1 | 1.7, 35 s | 1.7, 35 s |
| flow, clkgen, powerdown, loops, bias_startup, logic | 15 | 7.2, 334 s (flow) | 6.3, 296 s (flow) | 6.4, 299 s (flow) |
| every run of the spec step | 76 | 269.0 | 185.1 | 164.1 |

| step | c0db936 (Base_Run) | 59fabe7 (Run_D) | 573a5ac (Run_C) |
|---|---|---|---|
| spec step of hackle.toml | 2153 s | 1480 s | 1334 s |
| faults of hackle.toml | 301 s | 272 s | 270 s |
| make test | 2480 s | 1772 s | 1626 s |
| .ci/run, wall | 41 min 21 s | 29 min 33 s | 27 min 7 s |
| .ci/run, user and system CPU time | 274.3 CPU-minutes | 194.7 CPU-minutes | 173.9 CPU-minutes |

Run_B (fed9f3c, reltol 2e-3), made before the restart like the baseline, took 40 min 35 s and 262.1 CPU-minutes. A second clean-clone run, of d54296d (documents, plots and signoff/pending changed), gave every figure of Run_D to the digit in 29 min 50 s and 196.6 CPU-minutes (make test 1790 s: spec step 1499 s, faults 270 s), under /tmp/ci/Run_E. A third, of 6d920f7 (signoff/pending lists the parts not built yet; documents), cloned to /tmp/Clean_Clone with ../shared beside it and an empty HOME, gave every figure of Run_D to the digit in 29 min 12 s and 191.4 CPU-minutes of user and system time (11 428 s and 56 s; make test 1751 s: spec step 1462 s, faults 268 s), SIGNOFF PASS for both configurations and all seven faults caught. All three stay under the 220 CPU-minutes that keep a 2-core machine inside CI's 120 minutes, and over the 175 that ci_time holds. The 30 minutes are met in Run_D and the 175 CPU-minutes are not. ci_time stays in signoff/pending with Run_D's figures after the three attempts above. The lever left is the multiplexer's share of each conversion: a shared bootstrap a side would take out about half of its 112 devices, about a tenth of a conversion by the diagnostic above, and waits, with ci_time, until the specification is built.

**A clean-clone run on a slower machine.** .ci/run on a clean clone of c2154f7 (documents only changed since 6d920f7) under /tmp/Clean_Clone, with ../shared beside it, an empty HOME and 8 CPUs with nothing else running, took 120 min 41 s and 838.2 CPU-minutes of user and system time (49 972 s and 317 s) and ended in SIGNOFF FAIL for hackle.toml: the convert run at tt and +0.25 of full scale, which goes on to the first word, had not finished at its bench's 25-minute limit, so function_tt, function, wakeup, active_power, power_budget, word_tt, word_tt_exact and word_tt_channel gave no value there. The other 42 spec items and all six faults of hackle.toml passed, and hackle_int1.toml ended in SIGNOFF PASS. Every bench ran 3.2 to 4.4 times as long as in Run_D, by the run folders' times: convert 522.8 run-minutes against 118.5 (with the run that was stopped counted to its last file), scan 45.1 against 11.5, bounce 26.4 against 8.2, int_step 7.6 against 2.2 and crosstalk 7.3 against 1.7. None of those benches or their netlists changed after 6d920f7, and each ngspice run had a CPU to itself: its CPU time kept pace with its wall time, as `ps` showed during the run. This machine is therefore about four times slower for each core than the one behind the figures above. What was done about it is in the paragraph below.

**CI on the slower machine, with longer time-outs.** .ci/run on a clean clone of 5eedf29 under /tmp/ci4/Clean_Clone, with ../shared beside it, an empty HOME and 8 CPUs with nothing else running, took 73 min 19 s and 533.0 CPU-minutes of user and system time (31 753 s and 227 s; make test 4397 s: spec step of hackle.toml 4011 s, its faults 344 s) and ended in SIGNOFF PASS for both configurations, with all seven faults caught. Its circuits and benches are those of c2154f7 and 59fabe7. Since c2154f7, the model bench starts its block runs at once, with the coupling's two supply steps side by side (model/characterise.py, at_once and coupling_fit), the agreement bench runs its block decks beside its conversion, and signoff/hackle.toml sets longer time-outs (convert 60 minutes, scan 40, bounce and model 30, agreement 40), guards for a machine about five times slower a core. Every row's figure, the means of the 51 conversions, the 11 of 4689 trigger decisions inside a lock window (in 10 conversions) and the figures by which the faults were caught are those of Run_D to the printed digit, and dc_transfer.png and wakeup.png, drawn again from its folders, are byte for byte those of Run_D. Run-minutes: convert 333.6 (longest 1270 s, the run to the first word), agreement 89.2 (666 s), scan 30.1 (614 s), bounce 22.2 (593 s), model 14.5 (294 s), flow 9.9, int_step 5.0, crosstalk 3.4 and the rest 3.7, 511.6 in all over 76 runs. The machine was faster that day than on the day of c2154f7's run: bounce, which did not change, took 22.2 run-minutes against 26.4, and a lone `signoff sim signoff/hackle.toml powerdown --corner tt` took 44.7 s after the run. A second clean-clone run, of 5e51a8d (at_once now waits for every run before it raises a failure; documents), under /tmp/ci5/Clean_Clone on the same machine, gave the same values.csv, the same figures by which the faults were caught and the same bitstreams in all 39 convert runs, with SIGNOFF PASS for both configurations, in 91 min 36 s and 663.5 CPU-minutes (39 552 s and 258 s; make test 5494 s: spec step 5070 s, faults 386 s; 639.7 run-minutes, convert 429.8 with its longest run 1720 s, bounce 29.5); the lone powerdown run took 58.6 s after it. CI is inside its 120 minutes on this machine, but over the 175 CPU-minutes that it aims at and over the 220 that would keep a 2-core machine of this speed inside 120 minutes; both were set on the faster machine, and ci_time stays in signoff/pending.

## Open points

### Clock phases

clk_en must not change in the last 2 ns before clk rises. A release 1.5 ns before the edge gave a 1.2 ns ph1 pulse at tt. Releases 4 ns or more before the edge, and any release while clk is high, gave whole phases. The sequencer should therefore change clk_en just after a rising edge of clk.

The clock generator draws 32.4 uA at tt in the clkgen bench (schematic, clean-clone run of 59fabe7) against the 25 uA of the plan. Its six 1 pF loads alone take 27.6 uA (6 x 1 pF x 1.8 V x 2.56 MHz), so the plan's figure can only hold with lighter loads, such as the switch gates and 40 fF of estimated wire that each phase drives in the macro. The early lead is 1.03 ns at ff_hot and 1.57 ns at ss_cold, within 3% of the low end of its 1 to 2 ns range. doc/crossings.md was made on 8014d68, with the drivers still in, so its clkgen figures are those of the earlier clock generator; Clock phases gives the crossing with the shortest gaps after.

### Integrators

The loop benches print 140.8 uA (int1_loop) and 51.7 uA (int2_loop) at tt from a supply that also feeds the bias, which takes 29.8 uA (bias_startup). That leaves about 111 uA for int1 and 22 uA for int2. Before the redesign int1 took about 48 uA and the whole analog supply 115 uA while converting at tt (convert, 0.206 mW).

At ff_hot with full-scale inputs, a scratch transient of the bootstrapped switch kept every device within VDD (1.98 V) apart from edge spikes. The gate node undershoots ground by about 60 mV at turn-off, so the cascode xbcas sees 2.04 V gate to drain, and xbqg sees 2.01 V. That deck was not kept. The following have not been run: stability in reset (unity gain through the reset switch), power-down leakage of the integrators alone, and clearing a non-zero v1 in reset. Noise is estimated from .noise by the model bench (see Model and its bench). The loop benches take the operating point with the virtual grounds at VREFP only. The 0.9 V start of the input common mode has only been run in the step transients.

The crossings and the mismatch spread are in doc/crossings.md (make crossings and make mismatch, with int1 extracted). With the redesigned OTA1, int1's largest step settles at every crossing (0.013 mV over the last 55 ns at ff, -40 C, 1.98 V with high resistors, where it was 223 mV short), and the output common mode in reset of both integrators stays within 20 mV at all 30 mismatch seeds. The first step after reset is still slow at ss, -40 C, 1.98 V (184 mV of 200 mV), which the discarded clocks cover.

convert once flipped the quantizer on a long time step (tt_cold, in an earlier crossing run on the schematic, error 0.0072): the trapezoidal solution stepped 3.8 ns across the end of a lock window while the trigger output rang, and the trigger and the DFF master flipped in the middle of ph2. `.option method=gear` or a 0.5 ns step limit removed it in scratch runs, at 7.5 min a conversion against 4.8 min. The deck was not changed for it. Every conversion now counts the trigger's decisions inside a lock window (tools/lock_count.py): at reltol 1e-3 one conversion in five has one, in ph2 while v2 swings back, and a rerun of one of them with 0.25 ns steps held the trigger (Run times). The count does not say whether such a flip reaches the retiming flip-flop, and no row holds it.

### Quantizer

- The lock window is measured at the trigger input. A reverse step counts as ignored when the trigger switches more than 5 ns later than its normal response after the preamplifier output crosses the trigger threshold, and lock_ns is that crossing time after the decision for the latest ignored step. Measured at the bench input it would be shorter by the preamplifier delay (about 45 ns).
- With the lock enables tied off (no hysteresis at all) the bench still counts no extra transition at tt, because the preamplifier and the trigger input track the rails. The bounce row alone therefore does not show that the lock works, and lock_window and single_threshold carry that. doc/bounce_margin.md measures the margin that the lock buys.
- pair_vds_min is the diode-side pair device. A 150 mV VDDA step down at ss_cold leaves it about 65 mV, so the pair leaves saturation during that step, although no extra transition results.
- The DFF was checked only in a scratch run, not in a bench. Into 50 fF on d its clock-to-Q is 0.75 ns at tt and 1.2 to 1.3 ns at ss_cold.
- Power-down was checked only in a scratch run: 0.9 nA from VDDA at ff_hot with pd high, ibias off and clk held high, with every inverter input of the trigger and its chain at a rail.
- With the real bias in place of the bench's first current sources, the lock window spans 36.0 ns at ff_hot to 120.2 ns at ss_cold (bounce, in the whole signoff run), against 25 to 150 ns. The ss_cold figure was 84 ns with the earlier sources. Over the crossings it spans 27.6 ns (ff, 85 C, 1.62 V) to 135.1 ns (ff, -40 C, 1.98 V, high resistors), in doc/crossings.md.
- At that longest window a switch kick at the start of ph1 can flip the trigger when v2 sits within about 2 mV of the threshold, and a bit then reaches the DFF wrong in one to four of eight tries, at tt as often as at the crossing, so the long lock is not the cause (lock_edge and lock_kick in crossings/hackle_lock_case.toml, case D3 in doc/design_review.rst). No such bit was seen in 512 converted bits at either corner. v2 still moves by up to 1.9 mV in ph1 at the crossing, so those benches compare the retimed bit with v2 at both ends of ph1. The first kick measurement also counted the trigger's kickback onto the preamplifier inputs, and it now reads only the first 30 ns of ph1.

### Decimator and channel sequencer

- The flow's leakage report gives hackle_digital 17.6 uW on VDDD in power-down at the fast library at 100 C (about 9 uA), against 7.3 nW at typical. The specification's power-down row covers the analog supply only, so no row holds this figure. The switching of the sequencer's flip-flops and clock tree while CLK runs in power-down is not estimated.
- The first word is checked on transistors at tt only, at +0.25 of full scale with SEL = 2 and R = 128. Words at R = 256, a scan and a channel change run only in the logic bench around the model.
- convert goes on to the first word wherever it runs at +0.25 of full scale and 1.8 V, so the four 1.8 V corners of crossings/hackle_crossings.toml (`make crossings`, outside CI) also run to 173 us. That configuration reads no word figure.

### Input multiplexer

- The multiplexer is a schematic with estimated wire loads (10 fF on each output), not drawn. Its on-resistance at the coldest crossing depends mostly on int1's drawn switch, whose bootstrap on the extraction lifts the gate less than on the schematic; a redraw of int1's bootstrap would give the pair more room than the multiplexer's width does.
- The crosstalk deck drives int1 and the multiplexer from ideal phases with int_step's timing, not from hackle_clkgen, and holds int1's bits alternating, not from a loop. Its crosstalk figure is the change of the sampled value between clocks of the same bit history. The input current of a converting loop was not measured; the datasheet's mean current is the bootstrap's part, read with alternating bits at 0.9 V.
- The channel-to-channel offsets were run with mismatch at tt only (eight samples), outside CI.
- crossings/hackle_lock_case.toml (lock_edge on the whole macro) now lists the multiplexer, but it was not rerun with it.
- The scan bench changes SEL once, from channel 0 to channel 1. A scan through all four channels with SCAN high runs only in the logic bench around the model.

