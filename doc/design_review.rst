Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. Each finding below came with a
case worked by hand or in a short script from the kit's model parameters. A
second review of the plan added case S1. A review of the layout and model
plans, made once the modulator worked at three corners, added L1 to L5, a
review of the plans for margin and for the next drawings added M1 to M5, and
a review of the plan for the decimator, the multiplexer and scanning added N1
to N5. The last column names the run that now covers each case, or says
plainly that the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A collapsed OTA1 gain cannot fail the SNDR row. The ideal loop keeps
       86, 84, 82.5 and 74 dB at 60, 30, 20 and 10 dB of integrator gain, so
       a cascode on the wrong bias line would pass.
     - serious
     - The planted circuit faults are a start-up device that never injects
       (fails bias_startup) and a DH delay capacitor ten times too large
       (moves the model's lock window and fails sndr).
     - Fault bias_startup_dead (fails bias_startup) and fault dh_delay_cap
       (fails sndr at ss_cold, doc/notes.md).
   * - R2
     - The white-noise budget was 20 uV where 6kT/(Cs1 OSR) gives 14 uV, and
       the OTA1 pair's 1/f noise at 20 um2 a device adds 18 to 25 uV, which
       takes the model below 80 dB while a white-only model says 81 dB.
     - serious
     - Each OTA1 pair device is at least 100 um2. The model carries the 1/f
       term from .noise beside the white term.
     - Device area in ip/hackle_int1.spice. The model bench prints the
       in-band term (noise_flicker_uv) beside the two white terms. It puts
       OTA1's in-band noise at 24 to 27 uV, above this plan's figure for the
       pair alone, and sndr_stretch is missed (signoff/pending).
   * - R3
     - On 2 cores, 48 convert runs at 3 minutes with the rest take 87
       minutes, inside the CI limit only while one convert run stays under
       4.4 minutes.
     - serious
     - One convert run at ss_cold is timed on one thread and recorded with
       CI's own duration.
     - doc/notes.md, "Run times".
   * - R4
     - With one DH inverter dropped the cell is a plain Schmitt trigger with
       more static hysteresis, so a bounce 10 ns after the decision causes no
       transition and the fault passes. One arrival time covers 10 to 15 ns
       of a 58.6 ns window and never its end.
     - serious
     - The bounce bench measures the lock window as the latest ignored
       reverse step, sweeps arrivals over it with both rails together and
       apart and both edges, and ends with a reverse step that must switch.
     - bounce (extra_transitions, missed_transitions, lock_ns); rows bounce,
       single_threshold, lock_window. Fault dh_even_chain drops one inversion
       and fails single_threshold.
   * - R5
     - With a constant-gm bias the window scales with mu Cox^2 VDD R^2 and
       reaches 137 ns at ff, -40 C, 1.98 V with high resistors, against a
       100 ns bound.
     - minor
     - The bound is 25 to 150 ns. The real limit is that the lock ends well
       before the DFF samples at the end of ph1.
     - lock_window at every corner. At ff, -40 C, 1.98 V with high
       resistors, crossings/hackle_lock_case.toml (bounce, lock_edge,
       lock_kick) and case D3 below.
   * - R6
     - In the ph2 state the virtual grounds and the CMFB control node see
       only capacitors, gates and off switches, so .op sets them by leakage
       and gmin, and the margins belong to another circuit.
     - serious
     - The integrators expose vx_p, vx_n and cmc. The loop benches tie them
       through 1 Gohm and report the operating point.
     - int1_loop and int2_loop (vx_err_mv, cm_err_mv); rows int1_loop_vx,
       int1_loop_cm, int2_loop_vx, int2_loop_cm.
   * - R7
     - In ph1 the feedback factor rises and the load falls. A design that just
       meets 55 and 45 degrees in ph2 keeps about 39 and 27 degrees in ph1,
       and int2 rings while the trigger reads it.
     - serious
     - Both loop benches also run the ph1 state.
     - int1_loop and int2_loop (pm_hold); rows int1_pm_hold, int2_pm_hold.
   * - R8
     - 1 kHz in 65536 samples at 2.56 MS/s is 25.6 cycles. A Hann window
       with three bins a side leaks to 42 dB on a perfect bitstream.
     - minor
     - 66560 samples (26 cycles), a 4-term Blackman-Harris window and five
       signal bins a side.
     - tools/sndr.py and tests/test_sndr.py, with a coherent and a
       non-coherent record.
   * - R9
     - With v2 at 0.9 V at ss_cold the preamplifier tail sits near 0.2 V. A
       150 mV ground step leaves 0.05 V on it, and the preamplifier collapses
       during the step.
     - serious
     - The pair runs in weak inversion over a wide tail with 0.3 V at
       ss_cold, and the hysteresis covers the whole output swing.
     - bounce (tail_vds_min, pair_vds_min).
   * - R10
     - With PD low while the supplies ramp, the sequencer flops come up at
       random and VALID can rise before the bias starts.
     - serious
     - PD clears every sequencer flop asynchronously and must be high while
       the supplies ramp. convert ramps them with PD high.
     - convert (wake_us) and the Icarus reset test in tb/ (row
       logic_reset), which starts every flop at X.
   * - R11
     - Reset drove Ci's output plate to VCM through a switch of 247 kohm at
       ss_cold while the OTA drove the same node, so v1 left reset near 0.8
       of full scale.
     - minor
     - Reset shorts each Ci and leaves the OTA in unity gain.
     - convert (v1_reset_fs, v2_reset_fs).
   * - R12
     - Integrator peaks from reset at -6 dBFS are 0.54 and 0.41 of full
       scale, not 0.50 and 0.33, and the triangular mean errs by up to 0.002.
     - minor
     - Figures corrected. Both still fit the output range and the 0.02 row.
     - tests/test_mean_code.py (ideal loop within 0.002); convert
       (v1_peak_fs, v2_peak_fs).
   * - S1
     - The bounce bench returned the rails after 5 ns and stopped arrivals
       6 ns before the window ended, so a bounce that outlasts the lock was
       never tried. A trigger whose threshold moves more than 10 mV with the
       rails would flip when the hysteresis is cancelled and still pass.
     - serious
     - Arrivals run to the end of the window, some rail steps stay displaced
       beyond it, and transitions are counted until the rails and the trigger
       have settled.
     - bounce (extra_transitions, threshold_shift_mv).
   * - L1
     - CI grows from 124 CPU-minutes to about 203 once the extracted int1
       (about 15), nine agreement runs that each measure their own
       parameters (44), the model and its fault at three corners (15) and the
       logic and flow (5) are added. Even perfectly packed that is 25 minutes
       on 8 cores, and the drawn cell's DRC comes after the simulations.
     - serious
     - The drawn cell's configuration runs beside the models configuration.
       The agreement bench measures only what a DC mean depends on, and
       coupling is taken from a step or a fast ripple.
     - .ci/run on a clean clone with the drawn int1: 25 min 13 s on 8 CPUs
       and 182 CPU-minutes, and with the model, agreement, logic and flow
       benches 39 min 46 s and 253 CPU-minutes, over the half hour that CI
       aims at. Both are in doc/notes.md ("Run times").
   * - L2
     - With the delay capacitor ten times too large the window grows to 0.36,
       0.58 and 1.2 us. A lock search that stops at 1.3 us never sees the
       reversal and prints no window, so the bench fails to run, which is not
       a catch. The window only matters once the delayed decision misses the
       DFF edge, beyond about 0.7 us, so only ss_cold can catch the fault.
     - serious
     - The model bench measures the window from one held reverse step in a
       run of several microseconds with no cap, and times the lock against
       the DFF edge. The fault is first run by hand at each corner, and the
       corners that catch it are recorded.
     - Fault dh_delay_cap in signoff/hackle.toml. By hand the window came
       out at 697, 1128 and 465 ns, and only ss_cold failed sndr (65.1 dB),
       as doc/notes.md records.
   * - L3
     - Faults run in a copy of the project and its build. A patch to the
       layout script leaves the clean GDS in place, so LVS still matches and
       the fault is not caught. A prebuilt vvp hides a sequencer fault in the
       same way.
     - serious
     - The mim_unit fault has build = "make layout" and the reset_count fault
       has build = "make rtl".
     - Fault mim_unit in signoff/hackle_int1.toml, which fails lvs in the
       clean-clone run. Fault reset_count (build = "make rtl") fails
       logic_bench.
   * - L4
     - A 30-seed spread taken at tt outside CI would be typed into the model
       as its offset at every corner, while the model must take its
       parameters from CI's block runs at the same corner.
     - serious
     - The model bench simulates one named fixed-seed mismatch sample at each
       corner for offset and coupling. The 30-seed run only documents the
       spread.
     - The model bench (model/bench.py), seed 13 for the integrators'
       offsets and coupling and seed 2 for the quantizer, the same at every
       corner. Where those samples fall in the 30-seed spread is in
       doc/notes.md.
   * - L5
     - A 66560-bit record cut to 66000 bits holds 25.8 cycles and still reads
       almost normally through a Blackman-Harris window, so a test on a
       truncated file cannot fail.
     - minor
     - Every bitstream carries a ``# samples N`` header, and the SNDR script
       fails when it is missing or the count differs.
     - tests/test_sndr.py (truncated, garbled, header missing and too
       short, each through the command line).
   * - M1
     - The model's white noise a clock (sampled kT/C and the virtual ground
       at the end of ph2) is 130 to 175 uV, 12 to 15.5 uV in band, so even a
       noiseless OTA1 leaves 83 to 84 dB, and OTA1 at the planned 12 uV in
       band gives 80.9 to 82.3 dB at tt over six seeds.
     - serious
     - OTA1 at most 10 uV in band, with the pair's area grown together with
       the sinks and tops, and a model SNDR of at least 81 dB at every
       corner. Cs1 and Ci1 stay as they are.
     - The model bench (noise_flicker_uv, sndr_db) and the project row
       model_sndr (80 dB, every corner). OTA1's in-band noise went from 24
       to 27 uV to 7.5 to 8.7 uV (doc/notes.md, Integrators).
   * - M2
     - The sinks' gates sit on cmc. Sinks five times longer at the same W/L
       carry 25 times the gate capacitance, and 70 to 80% of the start-up
       error would be left after the 16 reset clocks.
     - serious
     - The long sinks sit on a fixed bias line (vbn). The CMFB device is half
       of the tail (50/2, 100 um2 of gate on cmc against the 20 um2 of the
       former sinks), whose noise is common mode. The CMFB still removes
       about half of the error a clock, because the loop holds cmc and the
       refresh divides Cr against Cc. The output common mode at reset
       release is reported at ss_cold.
     - int_step (int1_cm_release_d1_mv) with the int1 layout extracted, and
       a per-clock record of the common mode in reset at ss_cold in
       doc/notes.md.
   * - M3
     - Two clean-clone CI runs fit a wall time of about CPU/8 plus 8
       minutes, so 30 minutes needs about 175 CPU-minutes, and drawing int2
       and the quantizer adds about 36% to every conversion.
     - serious
     - The margin step keeps CI within 30 minutes and 175 CPU-minutes, with
       no row, sample, corner, input or fault dropped.
     - CI duration and CPU-minutes in doc/notes.md (Run times).
   * - M4
     - Copying the drawn cells' locked files one step early leaves
       int2_pm_dm, bounce_trigger and bounce_preamp neither run nor pending.
     - minor
     - The locked files for the drawn int2 and quantizer come with the step
       that draws them, together with their configurations.
     - Concerns cells not drawn yet. Only hackle.limits.toml and
       hackle_int1.limits.toml are copied into signoff/.
   * - M5
     - A circuit fault patched into a drawing alone fails LVS in the fault
       copy instead of its row, and a bench that probes an unlabelled net of
       a drawn cell crashes under a layout fault.
     - minor
     - Each circuit fault patches the schematic that the drawing reads, with
       build = "make layout", and inner nets that benches probe are labelled
       in the drawn cell.
     - Concerns cells not drawn yet. dh_even_chain and dh_delay_cap still
       patch the quantizer's schematic, which is not drawn.
   * - N1
     - The word deck ends before the first word. At tt with convert's timing
       (2 us ramp, release at 3 us) VALID rises at 22.5 us and the first
       word 384 clocks later, at about 172.5 us, so a 170 us deck prints no
       word and word_tt cannot run.
     - serious
     - The convert run at tt and +0.25 of full scale goes on to 173 us,
       past the first word at 172.53 us, and its measure of the first WORD_VALID fails the run when no word
       came.
     - convert at tt, +0.25, rows word_tt, word_tt_exact and
       word_tt_channel.
   * - N2
     - Moving int1's input switches into the multiplexer breaks what is
       signed off. model_noise.sp ties the bootstrap nodes inside int1, four
       benches drive inp through 1 kOhm, which on a bare Cs1 plate would
       fight the DAC switches, and the drawn int1 would no longer match its
       layout.
     - serious
     - hackle_int1 stays as signed off. The multiplexer is a bank of
       bootstrapped switches in front of it, in series with int1's own
       switch, and the series on-resistance is held to 1 kOhm at every
       crossing.
     - ip/hackle_int1.spice, its drawing and signoff/hackle_int1.toml are
       unchanged, and ip/hackle_mux.spice sits in front of int1 in
       hackle_core. crosstalk (every corner: the selected channel's
       sampled value on Cs1, and mux_ron, the pair's on-resistance at 0.5,
       0.9 and 1.3 V, also at the 13 crossings of doc/crossings.md), scan
       (channel_change, channel_change_us) and every convert and agreement
       run, whose conversions pass through the multiplexer.
   * - N3
     - A release with SEL away from its reset value restarts the wake-up.
       With SEL = 2 held through PD the synchronised SEL differs from the
       cleared channel, counts as a change, and VALID comes on the 51st or
       52nd clock, against the 20 us row.
     - serious
     - SEL, SCAN and OSR pass two flops held clear in PD and load as the
       starting state on the edge where bias_en rises, and the change
       detector is armed only from then on.
     - logic_bench, scenario 1 (all 16 values of SEL, SCAN and OSR held
       through PD, VALID on the 50th clock each time), and convert, which
       holds SEL = 2 through PD for the wakeup row at every corner.
   * - N4
     - A decimator cleared only on a clock edge leaves unknowns in
       power-down. The reset test reads the outputs 1 ns after PD rises, and
       three of its cases never clock again. In silicon WORD_VALID could stay
       high through PD, and about 200 flops clocking in PD would draw about
       20 uW on VDDD.
     - serious
     - hackle_dec clears every register at once on pd. clear stays
       synchronous. The decimator's clock stops through the kit's clock gate
       while pd is high and from the second edge that sees clear high.
     - logic_reset (every output of hackle_digital in five clocking cases),
       logic_bench scenario 5 (PD mid-scan), and the flow's leakage figures.
   * - N5
     - The CI estimate left out the multiplexer in every conversion. Eight
       bootstraps and their gating add about 110 instances to the 330 of a
       conversion, about 30 CPU-minutes over convert and agreement, and the
       new decks add about 25, about 195 CPU-minutes against 175.
     - serious
     - The multiplexer step is costed at about 55 CPU-minutes and finds its
       savings before it lands, with no row, corner, sample or fault
       dropped. convert takes its channel from its input.
     - CI before and after the multiplexer in doc/notes.md (Run times)
       and the README: 27 min 56 s and 168.6 CPU-minutes (04b9e14), then
       32 min 40 s and 219.6 CPU-minutes (8014d68), with every row,
       sample, corner, input and fault kept and convert's channel
       following its input. Three attempts at savings are recorded there,
       two kept (device bypass in the conversions, an earlier channel
       change in scan). A second round removed the clock generator's two
       drivers that reached no device and trimmed the ends of the runs,
       and tried relative tolerances of 2e-3 and 1.5e-3, which were not
       kept because they took more trigger decisions inside a lock window:
       29 min 33 s and 194.7 CPU-minutes (59fabe7). CI stays over 175
       CPU-minutes, and signoff/pending says so (ci_time).

Cases from verification
-----------------------

These cases came up in simulation rather than in a review. The figures come
from ``signoff sim`` runs of the benches named in the last column, on the
schematic unless a row says that the int1 layout was extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - convert read v1 and v2 at the instant int_rst fell. At ss_cold that
       gave -0.09 to +0.08 of full scale across the mismatch samples, and
       -0.060 or +0.080 with another step limit, against at most 0.002 at tt,
       so it was not clear whether reset leaves a residue or the reading
       caught an edge.
     - minor
     - The figures are now read 5 ns before int_rst falls, at the end of the
       last reset ph2. It was a residue. The clocks and the DAC keep running
       in reset, so each reset ph2 put the input and DAC charge on Ci1 (a step
       of about 0.25 of full scale), and at ss_cold the reset switch sits in
       its mid-rail dead zone and left v1 near 0.07 of full scale, with a sign
       set by the last bit. The DAC NANDs of both integrators now take rstb as
       a third input, so the Cs1 and Cd2 bottom plates float in a reset ph2
       and no charge reaches Ci.
     - convert (v1_reset_fs, v2_reset_fs). At +0.25 of full scale, ss_cold
       read -0.061 and -0.035 before the fix and reads -0.0013 and -0.0005
       after it, with the int1 layout extracted.
   * - D2
     - ``signoff sim`` at one corner printed rows int1_loop_vx and
       int2_loop_vx as not measured, because a virtual-ground error of
       0.02 mV looks like a figure that has lost its unit prefix.
     - minor
     - Both loop benches list vx_err_mv under as_printed in
       signoff/hackle.toml.
     - int1_loop and int2_loop, rows int1_loop_vx and int2_loop_vx.
   * - D3
     - At ff, -40 C, 1.98 V with high resistors the lock window reaches
       135 ns and a decision takes 61 ns. A switch kick at the start of ph1
       that takes v2 across the threshold flips the trigger, and the lock may
       then hold the wrong level past the DFF edge at the end of ph1.
     - minor
     - None. Beyond the settling of v2 the kick reaches at most 1.8 mV
       toward the threshold at the crossing and 2.1 mV at tt, and in 512
       converted bits at each corner no kick crossed it. A kick that does
       cross flips the trigger at tt as well, and puts a wrong bit on the DFF
       edge in one to four of eight tries at either corner, so the longer
       lock is not the cause. Such a bit comes from a v2 within about 2 mV of
       the threshold, and the loop takes it as quantization error, shaped
       like the rest. The mean of 128 bits errs by 0 and 1e-4 of full scale
       at inputs of 0 and 0.01. The one bit that differed from the sign of v2
       at the end of ph2 followed v2 across the threshold in ph1, where v2
       still settles by up to 1.9 mV at the crossing.
     - lock_edge (late_bits, kick_crossings, kick_mv, error_fs) and
       lock_kick (small_flip_mv, large_flip_mv), both in
       crossings/hackle_lock_case.toml at tt and at the crossing, where
       convert also errs by 0 at -0.5, +0.25 and +0.5 of full scale.
       These figures are from runs on the int1 schematic, made before
       that configuration took the extracted cell, and were not rerun.
   * - D4
     - The first drawn int1 passed DRC and LVS and kept its margins, but
       its bootstrapped switches and CMFB capacitors sat in other rows than
       their devices, so each boosted node ran through a spine and took about
       45 fF. At ss_cold the boost fell from 1.35 V to about 0.9 V, the Cs1
       bottom plate floated up to VDDA in ph1, and convert erred by 0.109 of
       full scale.
     - serious
     - Each bootstrapped switch now sits in one row with its capacitor and
       both its wells, and the CMFB switches share a row with their
       capacitors, which leaves 16 to 20 fF on the boosted nodes.
     - convert (error_fs) and int_step at ss_cold, with the int1 layout
       extracted; doc/notes.md.
   * - D5
     - The datasheet gave DATA high in power-down. PD leaves DATA at the
       last retimed bit, and PD inside ph1 lets one more bit through.
     - minor
     - Datasheet corrected; no circuit change.
     - No bench raises PD during a conversion.
   * - D6
     - The multiplexer used low-Vt devices, outside the named
       nfet_01v8, pfet_01v8 and cap_mim_m3_1.
     - minor
     - Bootstrapped nfet_01v8 switches restored; tools/device_types.py
       fails on any other device type.
     - tests/test_device_types.py; crosstalk (mux_ron, crosstalk).
