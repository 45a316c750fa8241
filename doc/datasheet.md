# hackle datasheet

hackle is a hard macro on SKY130 that converts a slow differential signal into 16-bit words. It is a second-order, fully differential switched-capacitor delta-sigma modulator clocked at 2.56 MHz, followed on chip by a sinc3 decimator that gives words at 20 kS/s (R = 128) or 10 kS/s (R = 256), with the bitstream still on its own pin for a filter elsewhere. It was designed for the diagnostics monitor of an optical transceiver, where it shares its supply and ground with SerDes logic. Its quantizer is a CMOS Schmitt trigger with dynamic hysteresis, which keeps one threshold but ignores disturbance on its input and on the rails for a lock window after every decision. A channel sequencer selects laser bias, received power, temperature or zero, one at a time or in a scan, through an input multiplexer of bootstrapped switches in front of the first integrator, and tags each word with its channel.
```
 VIN0P/N (laser bias) ───┐
 VIN1P/N (received power)┤ input multiplexer:
 VIN2P/N (temperature) ──┤ bootstrapped switches ──► INT1 ──► INT2 ──► preamp ► DH Schmitt ► DFF ──┬────────────► DATA
 VCM (zero) ─────────────┘ sel AND ph1               ▲         ▲                              │   │
                             ▲                       └─ d/db ──┴──────────────────────────────┘   └► sinc3 decimator ─► WORD[15:0], WORD_VALID, OVR
 CLK ──► clock phases        │   bias (beta multiplier)                                                 ▲ clear, R
 PD, SEL[1:0], SCAN, OSR ──► sequencer ─────────────────────────────────────────────────────────────────┘
                             bias_en, clk_en, int_rst, sel[3:0] ─────────────────────────────────────────────► VALID, CH[1:0]
```

## Pins

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground, 1.62 to 1.98 V |
| VDDD, VSSD | supply | supply of the sequencer and the decimator, the same rail as VDDA |
| CLK | input | conversion clock, 2.56 MHz |
| PD | input | power-down, active high |
| VIN0P, VIN0N | input | channel 0, laser bias: differential input around VCM |
| VIN1P, VIN1N | input | channel 1, received power: differential input around VCM |
| VIN2P, VIN2N | input | channel 2, temperature: differential input around VCM |
| VREFP, VREFN | input | references, 1.30 V and 0.50 V; their difference is full scale |
| VCM | input | common mode, 0.90 V; channel 3 samples it on both sides |
| DATA | output | the bit of each period, 1 for a positive decision |
| VALID | output | high once the integrators have settled after a wake-up or a channel change |
| SEL[1:0] | input | channel while SCAN is low: 0 laser bias, 1 received power, 2 temperature, 3 zero; asynchronous to CLK |
| SCAN | input | high to step through the four channels, one word each; asynchronous to CLK |
| OSR | input | decimation ratio, low for R = 128 and high for R = 256; asynchronous to CLK |
| WORD[15:0] | output | the last word, two's complement, held until the next one |
| WORD_VALID | output | high for one clock period when a new word is on WORD |
| CH[1:0] | output | channel of the word on WORD |
| OVR | output | set with a word that lies past 0.48 of full scale |

## Operating conditions

| quantity | value |
|---|---|
| VDDA, VDDD | 1.62 to 1.98 V, one rail |
| temperature | -40 to 85 C |
| CLK | 2.56 MHz, 50% duty cycle |
| full scale | VREFP - VREFN = 0.8 V differential |
| input | VINxP - VINxN around VCM, tested from -0.5 to +0.5 of full scale on channels 0, 1 and 2, with the other channels anywhere from VREFN to VREFP |
| source impedance | up to 1 kohm with 5 pF on each input, 50 ohm with 100 pF on each reference and on VCM (as simulated) |
| load on DATA, VALID and the word pins | 20 fF (as simulated) |
| SEL, SCAN, OSR | driven through 1 kohm (as simulated), from any clock domain |

PD must be high while the supplies ramp, because the macro has no power-on reset of its own.

## Operation

The first integrator samples the input in ph1 (CLK high) and integrates it in ph2, together with the reference charge that DATA selects. The second integrator does the same with the first one's output, and the quantizer reads it during the rest of the period. DATA is retimed at the end of ph1 and is stable around the rising edge of CLK, where it should be sampled. The mean of DATA, with 1 read as +1 and 0 as -1, follows the input in full scale: an input of +0.25 of full scale gives three ones for every zero on average.

### Wake-up

When PD falls, the sequencer takes the release in two flip-flops, then enables the bias and the clock phases together, holds both integrators in reset for 16 clocks and discards the next 32 bits. VALID rises on the 50th rising edge of CLK after the release, which is 19.53 us at 2.56 MHz. doc/wakeup.png shows one wake-up on transistors.

### Words

The decimator (rtl/hackle_dec.sv) is a Hogenauer sinc3 filter. It starts on the first rising edge of CLK after VALID rises and reads DATA on every rising edge, with 1 taken as +1 and 0 as -1. With h the sinc3 kernel (three boxcars of R bits convolved, 3R - 2 taps summing to R^3), the sum S of h_k x[n - k] gives the word

    WORD = clamp(floor((S + 2^(k-1)) / 2^k), -32768, 32767),  k = 3 log2 R - 15

so WORD / 32768 is the weighted mean of the bits in full scale, rounded to 16 bits, and a stream of ones gives 32767 rather than a wrapped value. For example, an input of +0.25 of full scale gives words near 8192. The first word comes 3R bits after VALID rises, when its whole window lies after the restart, and then one every R bits. WORD_VALID is high for the clock period after the edge that loads a word, and WORD, CH and OVR hold until the next word. tools/sinc3.py computes the same words from a recorded bitstream, and the convert run at tt checks the first word on transistors against it.

| OSR | R | k | word rate | first word after VALID | droop at 1 / 2 / 5 kHz | first notches |
|---|---|---|---|---|---|---|
| low | 128 | 6 | 20 kS/s | 384 clocks, 150 us | -0.11 / -0.43 / -2.74 dB | 20, 40, 60 kHz |
| high | 256 | 9 | 10 kS/s | 768 clocks, 300 us | -0.43 / -1.74 / -11.8 dB | 10, 20, 30 kHz |

The droop and notches are those of the decimator's own impulse response, recovered tap by tap from the RTL in Icarus by tools/dec_response.py, which also draws doc/decimator_response.png. The usable band of the words is about DC to 2 kHz at R = 128, which suits laser bias, received power and temperature. Because the sinc3 removes most of the shaped noise near 10 kHz, the words are cleaner than the bitstream's 10 kHz band (Performance gives the figures).

OVR is set with a word above 15728 or below -15728, which is 0.48 of full scale. The loop is shown to convert from -0.5 to +0.5 of full scale (convert's dc_transfer at -0.5, 0 and +0.5 at every corner with mismatch, and the model's -6 dBFS sine), within 0.02 of full scale, so a word past 0.48 may come from an input past that range. Note that the crests of a full -6 dBFS sine reach the limit, so OVR is set on 52 of the 522 words of the model's sine at R = 128 and on none at R = 256, where the droop is larger (the model runs of the sign-off run under Performance, at every corner).

### Channels and scanning

SEL, SCAN and OSR may come from another clock domain. Each passes two flip-flops, and a change counts once it is stable through both, so a pulse shorter than that is ignored. At PD release their values load as the starting state, so the wake-up is the one above whatever they hold. After that, a change of channel (SEL while SCAN is low), of OSR or of SCAN restarts the conversion without the bias start: VALID falls on the edge where the change is seen, both integrators are reset for 16 clocks, the channel changes one clock into that reset, 32 bits are discarded, and VALID rises 48 clocks after the restart. With SCAN high the sequencer steps through channels 0, 1, 2 and 3 and back to 0, one word each, with the same restart after every word. No word spans a restart, and CH gives the channel that every bit of the word on WORD came from. sel[3:0] is the one-hot channel that drives the input multiplexer (below). It moves one clock into the integrators' reset, never while a channel is being sampled for a conversion that counts.

| event | VALID rises | first word (R = 128 / 256) |
|---|---|---|
| PD release | 50th rising edge of CLK, 19.53 us | 434 / 818 clocks, 169.5 / 319.5 us |
| SEL, SCAN or OSR changed | 50 to 51 clocks after the pin's edge, 19.5 to 19.9 us | 434 to 435 / 818 to 819 clocks after the edge |
| next channel of a scan | 49 clocks after the previous word | 433 / 817 clocks after the previous word, 169.1 / 319.1 us |

A scan of the four channels takes 1732 clocks (677 us) at R = 128 and 3268 clocks (1.28 ms) at R = 256. The logic bench (tb/hackle_digital_tb.sv) checks these sequences clock by clock around the model, against its own account of the sequencer, and checks every word against the sinc3 of its own bits and every tag.

### Input multiplexer

| SEL | channel | pins | use |
|---|---|---|---|
| 0 | 0 | VIN0P, VIN0N | laser bias |
| 1 | 1 | VIN1P, VIN1N | received power |
| 2 | 2 | VIN2P, VIN2N | temperature |
| 3 | 3 | VCM on both sides, inside the macro | zero: the word of this channel is the macro's own offset, for firmware to subtract |

ip/hackle_mux.spice puts one bootstrapped NMOS switch on each side of each channel, of the kind that the first integrator samples with, in series with the first integrator's own bootstrapped input switch. Each is twice int1's (16/0.15 um with a 300 fF bootstrap capacitor), because int1's own switch, on its extraction, takes up to 0.81 kohm of the pair's 1 kohm budget at the coldest, slowest crossing. Inside the multiplexer, each channel's sel is gated with ph1 and with the bias block's inverted power-down by a NAND on VDDA whose PMOS are long for leakage. Only the selected channel's bootstrap runs on ph1. The others hold their switch gate at VSSA and their bootstrap capacitor charged, so an unselected switch sits at a gate-source voltage of -0.5 V or less for any input from VREFN to VREFP, and PD holds every channel off. The charge on Cs1 is set where the first integrator's top plate opens at ph1e, while both switches in series still hold the bottom plate on the source, so the multiplexer's own charge injection at the end of ph1 does not reach Cs1, and channel 3 samples VCM through the same kind of switch as the others. The switch pair's on-resistance, the crosstalk, the offset between channels and the channel change are under Performance.

A channel's source must recharge Cs1 (1 pF a side) in each ph1 from the reference that the last bit chose, and lift the switch's bootstrap capacitor onto the input. In the crosstalk run at tt of the sign-off run under Performance (int1 extracted, the multiplexer as schematic), with the bits alternating, a source gave at most 0.66 pC a clock at 0.9 V, 1.19 pC at 1.3 V and 0.85 pC at 0.5 V, and 0.43 uA on average at 0.9 V, where the sampled charge cancels over two clocks and what is left is the bootstrap's. In a conversion the bits follow the input, so the sampled charge averages to zero at any input and the mean current is about the bootstrap's: 0.39 to 0.58 uA at 0.9 V over the three corners, rising with the input voltage. With the sign-off benches' source impedance, 1 kohm with 5 pF to ground, Cs1's bottom plate comes within 1 mV of the pin 14 ns into ph1 after a 0.4 V step and 19 ns after a 0.8 V step at tt (same run), and 30 ns at the slowest crossing (doc/crossings.md), against a ph1 of 190 ns.

### Power-down

With PD high, the bias and the clock phases are off, every flip-flop of the sequencer and the decimator is cleared at once, with no clock edge, the decimator's clock is held off by the kit's clock-gating cell, and the analog supply draws leakage only (0.019 uA at ff_hot with CLK running). The outputs are as the table below gives.

| output | state in power-down |
|---|---|
| DATA | not set by PD: hackle_dff keeps the last bit that it retimed, low or high. The clock phases stop only once a ph1 in progress has ended, so where PD rises while CLK is high the DFF retimes once more at that CLK fall, and DATA can change after PD has risen. After the supply ramp it is high: 1.8 V at tt, read 10 ns before release in the convert run of the sign-off run under Performance (extracted int1). No bench raises PD during a conversion. |
| VALID | low (0 V, same run) |
| WORD, WORD_VALID, OVR, CH | all low (logic_reset, logic_bench) |

The digital part draws VDDD leakage in power-down, plus the switching of the sequencer's flip-flops and their clock tree while CLK runs. The flow's leakage report gives 7.3 nW at typical and 17.6 uW at the fast library at 100 C, the hottest that the kit provides (Performance).

## Performance

Every figure comes from one whole `signoff run signoff/hackle.toml` (with `signoff run signoff/hackle_int1.toml` beside it), made on 2026-12-27 by .ci/run on a clean clone of 5eedf29 (under /tmp/ci4/Clean_Clone) with an empty HOME. Its verdict was SIGNOFF PASS for both configurations. Later commits changed documents and signoff/pending, none of which changes what a check simulates or judges, and one helper of the model benches, model/characterise.py's at_once, which now waits for every run before it raises a failure. A second clean-clone run, of 5e51a8d, gave every figure, every fault's figure and every convert bitstream the same, with SIGNOFF PASS for both configurations. Every figure is the same to the printed digit as in the earlier clean-clone run of 59fabe7, whose circuits and benches these are. A row's worst figure is over the corners it names: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). The source column says what was simulated: "extracted" where the bench holds hackle_int1 as Magic's extraction of its layout, with each device's fingers merged back into one instance by layout/merge_fingers.py, and the other blocks, the input multiplexer among them, as schematics with estimated wire loads, "schematic" where no drawn block is in the bench, and "model" where the figure comes from the real-number model with parameters from transistor runs at the same corner. signoff's own table says "met on the schematic" for every row of this configuration, including those whose benches hold the extracted int1.

| row | limit | worst figure | at | source | bench |
|---|---|---|---|---|---|
| function_tt: error at +0.25 of full scale on channel 2, tt | at most 0.02 of full scale | 0.0019 | tt | extracted | convert |
| function: error at +0.25 of full scale on channel 2 | at most 0.02 of full scale | 0.0019 | tt, ss_cold | extracted | convert |
| dc_transfer: error at -0.5, 0, +0.5 on channels 0, 3 and 1, four mismatch samples | at most 0.02 of full scale | 0.0038 | ss_cold and ff_hot, +0.5, sample 2 | extracted | convert |
| wakeup: PD release to VALID | at most 20 us | 19.53 us | tt | extracted | convert |
| active_power | at most 0.55 mW | 0.327 mW | tt | extracted | convert |
| powerdown_current | at most 1 uA | 0.019 uA | ff_hot | extracted | powerdown |
| int1_pm_dm, int1_pm_cm: first integrator, ph2 | at least 55 deg | 76.5, 77.9 deg | ff_hot, ss_cold | extracted | int1_loop |
| int2_pm_dm, int2_pm_cm: second integrator, ph2 | at least 45 deg | 88.2, 86.4 deg | ff_hot, ss_cold | schematic | int2_loop |
| int1_pm_hold, int2_pm_hold: worst margin in ph1 | at least 55 and 45 deg | 72.6, 71.5 deg | tt, ss_cold | extracted, schematic | int1_loop, int2_loop |
| int1_loop_vx, int1_loop_cm: loop-bench operating point | at most 10 mV, 20 mV | 4.85 mV, 6.69 mV | ff_hot | extracted | int1_loop |
| int2_loop_vx, int2_loop_cm: loop-bench operating point | at most 10 mV, 20 mV | 3.49 mV, 3.18 mV | ff_hot, ss_cold | schematic | int2_loop |
| bias_startup | at most 5 us | 0.042 us | ss_cold | schematic | bias_startup |
| bounce: extra transitions, 150 mV rail bounce in the lock window, 10 mV overdrive | 0 | 0 | every corner | schematic | bounce |
| single_threshold: missed reverse steps after the window | 0 | 0 | every corner | schematic | bounce |
| lock_window | 25 to 150 ns | 36.0 to 120.2 ns | ff_hot, ss_cold | schematic | bounce |
| phase_gap, phase_gap_21 | at least 2.5 ns | 3.02, 2.95 ns | ff_hot | schematic | clkgen |
| sndr: -6 dBFS 1 kHz sine, 10 kHz band | at least 72 dB | 82.1 dB | ff_hot | model, noise estimated from .noise | model |
| sndr_stretch (stretch), and the project's model_sndr | at least 80 dB | 82.1 dB, met at every corner | ff_hot | model, noise estimated from .noise | model |
| sine_tone: largest in-band tone of that sine | at most -92 dBFS | -97.7 dBFS | tt | model | model |
| ripple_stretch (stretch): largest in-band tone, 20 mVpp 5 kHz on VDDA | at most -66 dBFS | -98.7 dBFS | ff_hot | model | model |
| model_agreement: DC transfer, model against transistors | at most 0.01 of full scale | 0.0038 | ss_cold, -0.5 | model and extracted | agreement |
| int1_pm_dm_budget, int1_pm_cm_budget | at least 65 deg | 76.5, 77.9 deg | ff_hot, ss_cold | extracted | int1_loop |
| int1_slew: OTA1 return slew, largest step | at least 10.4 V/us | 12.5 V/us | ss_cold | extracted | model (model_step) |
| int1_noise: OTA1 in-band noise, referred to its input | at most 10 uV | 8.7 uV | ff_hot | extracted, estimate from .noise | model (model_noise) |
| int1_cm_release: int1 output common mode at reset release | within 5 mV of VCM | -3.5 mV | ss_cold | extracted | int_step |
| power_budget, powerdown_budget | at most 0.35 mW, 0.1 uA | 0.327 mW, 0.019 uA | tt, ff_hot | extracted | convert, powerdown |
| word_sndr, word_sndr_256: words of that sine through the RTL decimator, R = 128 and 256 | at least 72 dB | 85.9, 90.0 dB | ff_hot, tt | model and RTL | model |
| word_gain: word SNDR at R = 128 less the bitstream's | at least 0 dB | 2.8 dB | ss_cold | model and RTL | model |
| word_tt: first word after PD release, +0.25 of full scale | within 0.02 of full scale | -0.0020 (word 8127) | tt | extracted, RTL co-simulated | convert |
| word_tt_exact: that word less the sinc3 of the run's own bits | exactly 0 | 0 | tt | extracted, tools/sinc3.py | convert |
| word_tt_channel: its CH, SEL held at 2 through PD | 2 | 2 | tt | extracted, RTL co-simulated | convert |
| crosstalk: a 0.5 full-scale step on an unselected channel, change of the selected channel's sampled value on Cs1 | at most 0.001 of full scale | 1.8e-8 | ff_hot | extracted, multiplexer schematic | crosstalk |
| mux_ron: multiplexer switch and int1's switch in series, both fully on, largest of 0.5, 0.9 and 1.3 V | at most 1 kohm | 0.442 kohm | ss_cold, 1.3 V | extracted, multiplexer schematic | crosstalk |
| channel_change: -0.5 on channel 0, SEL to channel 1 at +0.5 mid-conversion, 128 bits after the new VALID | at most 0.02 of full scale | 0.0024 | tt, ss_cold | extracted, RTL co-simulated | scan |
| channel_change_us: SEL edge to the new VALID | at most 20.32 us | 19.73 us | every corner | extracted, RTL co-simulated | scan |
| logic_bench: hackle_digital's bench around the model | 0 failures | 0 of 216890 checks | | logic simulation | logic |
| logic_reset: outputs unknown after PD | 0 | 0 of 140 | | logic simulation | logic |
| flow_violations: routed hackle_digital | 0 | 0 | | OpenROAD flow | flow |
| flow_setup_slack, flow_hold_slack: slow and fast, 5% derate | at least 0 ns | 155.86 ns, 0.220 ns | | OpenROAD flow | flow |
| digital_area: die of the routed hackle_digital | at most 0.04 mm2 | 0.0324 mm2 | | OpenROAD flow | flow |
| digital_power: VDDD power while converting | at most 50 uW | 18.6 uW | typical library | OpenROAD flow, report_power with SPEF | flow |

The model's SNDR is 83.0 dB at tt and 83.7 dB at ss_cold. The planted faults were all caught in the same run: a dead start-up device fails bias_startup, an even DH chain fails single_threshold, a reset count of 15 fails logic_bench, a decimator whose registers are sized for R = 128 only fails logic_bench through its R = 256 words, and a DH delay capacitor of 708 fF in place of 74 fF stretches the window to about 1.13 us at ss_cold and fails sndr there (66.3 dB), while the other two corners still pass (up to 76.2 dB), and a multiplexer whose gating ignores sel, so that every channel's bootstrap runs on ph1, fails crosstalk at every corner (0.024 to 0.027 of full scale). In signoff/hackle_int1.toml the drawn cell passes the kit's KLayout DRC deck, Magic's full rules and LVS, and a Ci1 unit left out fails LVS.

### Input multiplexer and channel change

From the crosstalk and scan runs of the sign-off run above (int1 extracted, the multiplexer and the other blocks as schematics, the sequencer co-simulated in scan), and for the on-resistance also from the crossing run of doc/crossings.md (int1 as Magic's own extraction, 13 corners).

| figure | tt | ss_cold | ff_hot | over the 13 crossings |
|---|---|---|---|---|
| on-resistance, multiplexer and int1 switches in series, both fully on, at 0.5 / 0.9 / 1.3 V | 0.21 / 0.25 / 0.28 kohm | 0.25 / 0.33 / 0.44 kohm | 0.19 / 0.21 / 0.24 kohm | 0.135 to 0.896 kohm (largest at ss, -40 C, 1.62 V, low R and C, 1.3 V) |
| bottom plate within 1 mV of the pin after a 0.4 V / 0.8 V step | 14 / 19 ns | 19 / 26 ns | 11 / 16 ns | up to 30 ns after 0.8 V |
| crosstalk: change of the selected channel's sampled value for a 0.5 full-scale step on an unselected one | 1.2e-9 | 9.6e-10 | 1.8e-8 of full scale | up to 1.2e-8 |
| offset of channels 0, 1, 2 against channel 3, all at 0 | -1.3e-7, -1.3e-7, -1.2e-7 | -1.2e-7, -1.3e-7, -1.1e-7 | -1.5e-7, -1.3e-7, -1.2e-7 of full scale | |
| channel 3's own sampled value (both sides at VCM) | 8.5e-7 | 7.0e-7 | 1.0e-6 of full scale | |
| channel change: SEL edge to the new VALID | 19.73 us | 19.73 us | 19.73 us | |
| channel change: error of the 128 bits after it, +0.5 on channel 1 after -0.5 on channel 0 | 0.0024 | 0.0024 | 0.0010 of full scale | |

The sampled value is the differential charge on Cs1 over Cs1 where int1's top plate opens, in full scale, so the crosstalk and the offsets are those of the sampling alone, before int1's own offset, which channel 3's words measure. The offsets were also run with mismatch at tt (eight fixed-seed samples in `signoff sim signoff/hackle.toml crosstalk --corner tt --samples 8`, of 8014d68, outside the sign-off run): they stayed between -1.6e-7 and -1.0e-7 of full scale, sigma 2e-8 or less, with the crosstalk at most 1.6e-9 and the on-resistance at 1.3 V from 0.279 to 0.288 kohm, because the switches' charge injection at the end of ph1 does not reach Cs1. In the scan run, sel moves 1.37 us (3.5 clocks) after the SEL edge, with int_rst high, and VALID falls 0.98 us after the edge. The new VALID comes 50.5 clocks after the SEL edge at every corner, inside the 52 clocks of the row.

### Words and the digital block

The figures below come from the model bench of the sign-off run above, at each corner (model, with parameters from transistor runs on the extracted int1). The words of the model's -6 dBFS 1 kHz sine, put through the RTL decimator in Icarus, beat the bitstream's 10 kHz band at every corner, because the sinc3 takes out the shaped noise near 10 kHz. Each record is whole words over the same 26 periods of the tone (520 words at R = 128, 260 at R = 256), with the window and bins of sndr_db. The model bench also checks every word against tools/sinc3.py, exactly.

| corner | bitstream, 10 kHz | words, R = 128 | words, R = 256 | gain at R = 128 |
|---|---|---|---|---|
| tt | 83.0 dB | 86.5 dB | 90.0 dB | +3.6 dB |
| ss_cold | 83.7 dB | 86.5 dB | 90.7 dB | +2.8 dB |
| ff_hot | 82.1 dB | 85.9 dB | 90.2 dB | +3.8 dB |

In the convert run at tt and +0.25 of full scale of the same sign-off run (extracted int1, the other blocks as schematics, hackle_digital co-simulated), the first word after PD release came 169.53 us after the release, as 8127 (0.2480 of full scale), on channel 2 with OVR low, and equal to tools/sinc3.py's word of the 384 bits that the same run put on DATA.

The flow builds hackle_digital (the sequencer and the decimator, 209 flip-flops and one sky130_fd_sc_hd__dlclkp_1) on sky130_fd_sc_hd. Its figures come from the flow's own reports in the flow run of the same sign-off run.

| figure | value |
|---|---|
| die | 180 x 180 um, 0.0324 mm2 |
| standard cells | 15361 um2, tap cells included |
| VDDD power while converting, tt_025C_1v80 | 18.6 uW (CLK at 2.56 MHz, DATA toggling on half the clocks) |
| VDDD leakage in power-down, tt_025C_1v80 | 7.3 nW, about 4 nA |
| VDDD leakage in power-down, ff_100C_1v95 | 17.6 uW, about 9 uA |

The leakage at the fast library is the kit's own figure for its cells at 100 C, above the macro's 85 C. It falls on VDDD, which the specification's power-down row (the analog supply) does not cover. The leakage figures leave out the sequencer's flip-flops and clock tree switching while CLK runs in power-down.

Only hackle_int1 is drawn. The crossings that the specification's ranges allow and a 30-seed mismatch spread are recorded in doc/crossings.md, outside CI.

### The first integrator before and after its redesign

The first integrator was redesigned for margin at the cold corner and for noise (doc/notes.md, Integrators). Before is commit 6e2c5b5 on its merged extraction, from `signoff sim` runs of the model, int1_loop and int_step benches at each corner in a copy of that tree, with the power and power-down figures of the clean-clone run of 3b645d8, whose circuits are the same. After is the clean-clone run of 8014d68, before the clock generator lost two drivers that reached no device; in the sign-off run above every figure of this table is the same except active power, 0.327 mW. The noise is an estimate from .noise.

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

## Plots

`make plots` draws every plot with tools/plots.py and layout/picture.py from the run folders of the last whole `make signoff`. The bounce-margin plot is drawn by its own record.

| plot | from |
|---|---|
| doc/model_spectrum.png | the model at ff_hot, the corner of the lowest SNDR, from the model run of the sign-off run above (build/signoff/hackle/spec/model/ff_hot/sine.bits) |
| doc/dc_transfer.png | error of the triangular mean from reset: transistor points from the nine agreement runs of the sign-off run above, and the model swept from -0.75 to +0.75 of full scale with the parameters that each corner's agreement run measured |
| doc/wakeup.png | the convert run at tt, +0.25 of full scale, of the sign-off run above (extracted int1) |
| doc/decimator_response.png | the decimator's frequency response at both R, from its impulse response recovered tap by tap from the RTL in Icarus (tools/dec_response.py), which needs no run folder |
| doc/hackle_int1_layout.png | build/gds/hackle_int1.gds, drawn by layout/hackle_int1.py |
| doc/bounce_margin.png | `make bounce-margin`, recorded in doc/bounce_margin.md (schematic of the quantizer and bias) |

## What the lock buys

The lock is what sets this quantizer apart, so we measured what it buys on transistors (`make bounce-margin`, doc/bounce_margin.md, outside CI). Each corner was run twice: as designed, and with the trigger's positive feedback held off by a patch on a copy (crossings/no_feedback.patch), which leaves a plain trigger at the same threshold. Two searches were made on each: the least input overdrive that leaves no extra transition under the specification's 150 mV bounce, and the largest bounce that leaves none at 10 mV of overdrive. Arrivals ran through the design's lock window.

| corner | least overdrive at 150 mV, with lock | without feedback | largest bounce at 10 mV, with lock | without feedback |
|---|---|---|---|---|
| tt | 1.25 mV | 3.75 mV | 438 mV | 375 mV |
| ss_cold | 1.88 mV | 3.12 mV | 333 mV | 199 mV |
| ff_hot | 1.25 mV | 5.62 mV | 495 mV | 361 mV |

The lock lowers the overdrive that survives a 150 mV bounce by 1.2 to 4.4 mV and raises the bounce that 10 mV survives by 63 to 134 mV. The plain trigger also meets the specification's row (150 mV at 10 mV) at every corner, because the preamplifier and the trigger's input track the rails, so the row alone does not show that the lock works. The margin the lock adds is largest at ss_cold for bounce and at ff_hot for overdrive. At ss_cold the tt and ff_hot refinement at 2.5 ns arrival steps was not run, so the 199 mV figure without feedback may be high.

## The model

model/hackle_model.sv is a real-number SystemVerilog model of the analog core, run in Icarus around the sequencer. Each clock it updates

    v1[n+1] = alpha1 v1[n] + gamma1 a1 (u[n] - y[n])
    v2[n+1] = alpha2 v2[n] + gamma2 (a2 (v1[n] + offset2) - b2 y[n])

with a1 = 0.2, a2 = 0.5 and b2 = 0.2 from the capacitors of ip/, and alpha and gamma from each OTA's DC gain A (for int1, gamma1 = 1/(1 + (1 + a1)/A) and alpha1 = (1 + 1/A) gamma1). The input u holds the input, the int1 offset, the supply coupling times the VDDA deviation, and one Gaussian noise sample a clock. Each ph2 step first kicks the output the wrong way (the outputs follow the virtual grounds when ph2 closes), then slews back and settles as a loop of two poles with the measured crossover and margin. The quantizer reads v2 with its offset. It switches one decision delay after v2 crosses, a reversal that comes inside the lock window after a transition waits for the window to end, and the bit is lost when that decision comes after the DFF edge at the end of ph1.

model/bench.py measures every parameter at its corner from transistor runs of the blocks (`signoff` gives it the corner's models and netlists, with hackle_int1 extracted and its fingers merged), then runs the model for 66560 samples with a -6 dBFS 1 kHz sine, and again with a 20 mVpp 5 kHz ripple on VDDA. The quantizer figures come from one fixed mismatch sample of model_quant.sp (seed 2), and the offsets and coupling from one of model_offset.sp and model_coupling.sp, which draw the same int1 (seed 13). At tt seed 13 gives offsets of -0.11 mV (int1) and -6.9 mV (int2), against sigmas of 0.56 and 3.5 mV over the 30 seeds of doc/crossings.md, which are drawn on Magic's netlist one finger at a time (doc/notes.md, Mismatch sample, says why the draws differ). The noise is an estimate from .noise, because ngspice has no periodic noise analysis: kT/C noise sampled on Cs1 in ph1, the virtual-ground noise at the end of ph2, both taken as white samples a clock, and OTA1's in-band noise (mostly 1/f noise of its input pair) referred to its input and spread as white noise of the same in-band power.

| parameter | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|
| int1 loop crossover, margin | 17.2 MHz, 76.9 deg | 13.9 MHz, 78.3 deg | 21.8 MHz, 76.5 deg | int1_loop (extracted) |
| int2 loop crossover, margin | 16.6 MHz, 88.7 deg | 17.6 MHz, 104.8 deg | 22.3 MHz, 88.2 deg | int2_loop |
| OTA DC gain, int1 / int2 | 71.4 / 74.2 dB | 71.2 / 73.2 dB | 71.2 / 74.1 dB | the loops' plateau over the feedback factor |
| kick, int1 / int2 (of the step) | 1.04 / 0.56 | 1.00 / 0.49 | 0.94 / 0.54 | model_step |
| slew, int1 / int2 | 19.9 / 17.1 V/us | 12.5 / 10.3 V/us | 29.9 / 26.8 V/us | model_step |
| quantizer offset, delay, lock | 2.8 mV, 47.6 ns, 46.5 ns | 3.1 mV, 59.9 ns, 100.0 ns | 2.9 mV, 37.7 ns, 28.5 ns | model_quant, seed 2 |
| int1 / int2 offset | -0.11 / -6.9 mV | 1.36 / -24.7 mV | -0.10 / -6.8 mV | model_offset, seed 13 |
| supply coupling into int1 | -0.00069 FS/V | -0.00064 FS/V | -0.00088 FS/V | model_coupling, VDDA stepped by -25 and +25 mV while integrating, seed 13 |
| noise a clock, input-referred (estimate) | 156 uV | 137 uV | 175 uV | model_noise |
| of which OTA1 in band | 8.0 uV | 7.5 uV | 8.7 uV | model_noise, 39 Hz to 10 kHz |
| sndr_db / largest tone of the sine / ripple tone | 83.0 dB / -97.7 / -101.0 dBFS | 83.7 dB / -100.7 / -100.3 dBFS | 82.1 dB / -98.3 / -98.7 dBFS | the model |

The model's lock figure is the hold-off that the model applies: the time from a decision to the earliest switch of a reversal, less one decision delay. It is measured from one reverse step held after a decision in a run of 6 us, so a stretched window is never cut off. It is defined differently from the bounce bench's lock_window and reads shorter than it. A margin above 89 degrees is taken as 89 (int2 at ss_cold). The coupling is int1's drift a clock under a VDDA step while it integrates, referred to its input, so the clocks, the switches and the bootstrap act on it. The ripple row reads the largest in-band tone outside the signal. The figure once came from int1's output in reset, which at ss_cold read the reset switch's slow clearing of switch charge rather than the supply coupling (doc/notes.md, Supply coupling read in reset). The model has no output clipping, so it holds only inside the range the loop uses.

model/agreement.py converts a DC input from reset on transistors (the convert deck) and on the model with the gain, settling and threshold that it measures at the same corner, and compares the triangular means of 128 bits after VALID. The two agree within 0.0034 of full scale at every corner and input (ff_hot, +0.5), about seven steps of the mean; the conversions on transistors now pass through the input multiplexer.
