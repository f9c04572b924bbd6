# Comparator

The comparator is the latched comparator of a differential charge-redistribution SAR ADC, in the 3.3 V devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). A static PMOS-input preamplifier drives a StrongARM latch, whose outputs are low during reset. The preamplifier's gates (GP and GN) are not the input pins. Each input reaches its gate through a series transmission gate, and each gate can be tied to VCM through a transmission gate (stress equalization) or to VDD through a PMOS switch (stress removal). These ties remove the gate stress that the last residue leaves on the input pair between decisions, which shifts its threshold voltage and so the next decision (see "Circuit Techniques for Mitigating Short-Term Vth Instability Issues in SAR ADCs", Sections III and IV).

Its schematic is `netlist/comparator_reference.spice`, written by hand. It is the schematic that signoff holds the comparator to, and the layout, when it is drawn, must match it. The layout is not drawn yet, so every figure below comes from the schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| INP, INN | in | differential input, the CDAC's top plates |
| VCM | in | equalization voltage, VDD/2 from the SAR's reference |
| IBIAS | in | bias current, 2.5 uA sunk from the pin by the bias generator. The pin is the gate and drain of the tail mirror's PMOS diode |
| CLK | in | the SAR's step clock, rising at the start of each step |
| EQ | in | stress equalization enable |
| RM | in | stress removal enable. RM has priority over EQ |
| OUTP, OUTN | out | the decision. Both are low during reset, and OUTP rises when INP is above INN |
| RDY | out | decision complete, the OR of OUTP and OUTN |

GP, GN, TAIL, COMP_CLK and GATE_CTRL are internal nets under those names, and the benches probe them.

## Timing

The SAR around the comparator must be synchronous:

| Event | When |
|---|---|
| the SAR applies the stored bit to the CDAC | on CLK rising |
| INP and INN are settled | within 5 ns of CLK rising |
| COMP_CLK rises and the latch decides | t_p after CLK rising |
| the SAR's register stores the decision | on RDY rising |
| the latch resets and OUTP, OUTN and RDY fall | t_p after CLK falling |

Note that the decision is gone about t_p after CLK falls, so the register must take it on RDY and not on the next rising CLK. INP and INN hold their residue from one rising CLK to the next. t_p covers the CDAC's settling, the reconnection of the gates and the preamplifier's recovery, which run at the same time.

## Operation

CLK rising pulls GATE_CTRL = NAND(CLK, DONEb) low, which closes the series switches and opens the ties, so GP and GN follow INP and INN. COMP_CLK, which is CLK delayed by t_p, then fires the latch, and one of its outputs rises. DONEb = NOR(OUTP, OUTN) falls, so GATE_CTRL rises. What follows depends on the mode:

| Mode | EQ | RM | From the decision until CLK falls | From CLK falling until the next rising CLK |
|---|---|---|---|---|
| 0, idle | 0 | 0 | series switches closed | series switches closed |
| 1, stress equalization | 1 | 0 | GP and GN tied to VCM | GP and GN tied to VCM |
| 2, stress removal | either | 1 | GP and GN tied to VDD | GP and GN tied to VCM |

In idle mode the comparator is a conventional one, and the gates carry the residue for the whole step. In removal mode the gates return from VDD to VCM when CLK falls, so that they meet the floating top plates at the common mode at the next reconnection and add no common-mode charge to them. Tied to VDD until the reconnection, each gate would lift the plates' common mode by about Cg (VDD - VCM) / 2 pF at every step.

### Switch logic

The three switch groups (the series switches, the VCM ties and the VDD ties) are interlocked from their own control lines. A group closes only when it is requested and the other two show open. A transmission gate shows open when its NMOS line is low and its PMOS line is high, and a VDD tie when its gate line is high. Each open state passes two more inverters before it can release another group, so that a line that has crossed the gate threshold is near its rail before the next group closes. A change of EQ or RM at any time therefore opens the closed group before it closes another.

| Group | Requested when | Lines |
|---|---|---|
| series switches | not (GATE_CTRL and (EQ or RM)) | SN, SP |
| VCM ties | GATE_CTRL and (EQ or RM) and not (RM and CLK) | CN, CP |
| VDD ties | RM and CLK and DONE | VP |

DONE is the inverse of DONEb. The VDD request takes DONE rather than GATE_CTRL, because GATE_CTRL is still high for a gate delay after CLK rises, and a request built on it would tie the gates to VDD for that instant in removal mode.

### Sizes

| Part | Devices |
|---|---|
| input pair | two sg13_hv_pmos of 20/1 um in 8 fingers, and two dummies of 2.5/1 um on TAIL with their gates on VDD |
| tail mirror | 1:8, a diode of 4/2 um and an output of 32/2 um in fingers of 2/2 um, with four dummy fingers |
| delay bias | a copy of 4/2 um from the tail mirror's gate (IBIAS), so that each stage of the delay runs at IBIAS |
| loads | NMOS diodes of 2/4 um in 5 fingers, beside a cross-coupled pair of 0.4/4 um |
| latch | the `latch` primitive at its default sizes |
| t_p | the `delay` primitive (three starved stages), followed by three inverters that sharpen its edge |
| switches | series and VCM ties: transmission gates of 2/0.5 um NMOS and 4/0.5 um PMOS; VDD ties: 2/0.5 um PMOS |
| logic | 30 gates of the switch logic, and 7 for OUTP, OUTN, DONEb, GATE_CTRL, RDY and DONE, all `inv`, `nand2` and `nor2` at their default sizes |

The floorplan estimate (`make floorplan`) counts these gates, and came to 2339 um2 on commit ac6afe3 with input devices of 28 um, against 1989 um2 with the 16 gates that it first took from the switch equations (see the README, Floorplan estimate).

### Sizing the input pair

The input pair sets the offset, most of the noise and the gate capacitance, and the gate capacitance sets the reconnection loss alpha in both mitigation modes. The noise row binds first. At 20 um per side the offset's three sigma is about half its limit (see Results), while the noise at ss_hot, its worst corner, already uses four fifths of its row, so the pair is kept no wider than the noise row needs with some margin. `make pair-size` runs the noise bench at ss_hot and the kickback bench at tt (mode 1, 1 mV) on copies of the reference with other widths, eight fingers and dummies of one finger each:

| Width per side (um) | Noise at ss_hot (mV rms) | Gain at ss_hot | alpha at 1 mV, tt |
|---|---|---|---|
| 12 | 0.379 | 3.50 | 0.0319 |
| 16 | 0.345 | 3.93 | 0.0391 |
| 20 | 0.321 | 4.27 | 0.0462 |
| 28 | 0.287 | 4.84 | 0.0600 |

The table comes from `make pair-size` on a clean clone of commit 398ba10.

20 um per side leaves about 20% of the noise row at ss_hot and cuts alpha by about a quarter against the 28 um first planned. 16 um would leave about 14%, which is too little before extraction and mismatch are counted. The gain falls with the width, because a narrower device at the same current sits deeper in strong inversion, where it gives less transconductance for its current.

### t_p and the preamplifier's recovery

In idle mode the gates carry the last residue until CLK rises, so after a full-scale step of the opposite sign the preamplifier must swing back across its whole range within t_p. It recovers slowest at ss_hot, where t_p is shortest. With the delay first run at 4:3 of IBIAS (t_p 15.3 ns at ss_hot), the memory bench as it stood on commit b62a895, run through `benches/comparator_deck.py`, moved the next offset by 2.08 mV at ss_hot in idle mode, so a decision on 1 mV after such a step came out wrong. Every other corner stayed within 0.3 mV, and both mitigation modes within 0.002 mV, because their gates wait at VCM. The delay therefore runs at IBIAS itself, which lengthens t_p by a third, and the project's row `memory_corners` holds the memory to the stretch row's 0.5 mV at every corner and in every mode (Results). The decision time rises to about 23 ns at ff_cold, where the delay is slowest. Note that this is tight for the layout. The extracted stages of `delay_test` are about 21% slower than on the schematic (design review, finding 20), which would bring the decision time at ff_cold near 28 ns of the 30 ns row after extraction, so the layout must measure it again. The two ways to trade it against the memory were tried with the memory bench of commit 0fa9164, through `benches/comparator_deck.py`, on copies of that commit's reference with one device changed each time. A delay copy of 4.4/2 um (1.1 times IBIAS) gave 21.1 ns at ff_cold and a memory of 0.48 mV at ss_hot, and a 1:12 tail mirror with the delay at 4:3 gave 0.56 mV at a supply current of 41.8 uA.

### t_p and the tail's swing

The delay's current is a copy of IBIAS from the tail mirror's gate node, so a step on TAIL couples into the delay's bias through the tail device's gate-drain capacitance. The VCM phase keeps TAIL still at the reconnection in both mitigation modes, because the gates arrive there from VCM. TAIL still moves with the residue itself when the residue steps to full scale, and this happens in every mode alike. From `make delay-bias` on a clean clone of commit 398ba10 (schematic):

| Corner | t_p, 1 mV residue, modes 0, 1, 2 (ns) | t_p after a step from 1 mV to 1.65 V (ns) | t_p after a step from 1.65 V to 1 mV, idle (ns) | IBIAS moves during t_p (mV) |
|---|---|---|---|---|
| tt | 21.20, 21.18, 21.22 | 20.48 to 20.56 | 21.96 | 10.8 at most |
| ss_hot | 20.46, 20.50, 20.50 | 19.98 to 20.02 | 20.98 | 10.4 at most |
| ff_cold | 22.24, 22.27, 22.27 | 21.41 to 21.47 | 23.19 | 11.1 at most |

The table sums up the one that `make delay-bias` prints, which gives every mode and step apart with the moves of TAIL and IBIAS.

t_p differs by at most 0.034 ns between the modes on a 1 mV residue, so the bias needs no capacitor of its own. A full-scale step shortens t_p in every mode, but only when the new residue is large, which the preamplifier resolves quickly. A step down to a small residue lengthens t_p in idle mode and leaves it alone in the mitigation modes, where the gates come from VCM. A MOS capacitor of 8/4 um from IBIAS to VDD was tried first and taken out. In trial runs of the removal-drift bench at reltol 3e-4, not kept, ngspice's transient stuck on IBIAS (timestep too small) at tt with the capacitor, and the same runs passed at all five corners without it.

## Results

Every row below runs on the schematic at each corner of the specification, with the parameters of its row. The binding rows and the project's own rows stay open in `signoff/pending` until the layout exists, and their `/schematic` items hold the schematic to them, so a miss fails CI. Only `kickback_large_input` is missed on the schematic, in modes 1 and 2 (see Reconnection loss), so its `/schematic` item is open too. The stretch rows gate nothing. All figures come from the sign-off in `.ci/run` on a clean clone of commit c8a4d29, and `benches/datasheet_tables.py` printed the tables from that run's `spec` folder. Every figure that the earlier run on commit d9a9947 gave in these tables came out the same, and that run agreed with one on commit 398ba10. Each cell gives the least and greatest value at that corner over the row's other parameters (mode, sign of the input). For the sampled rows it gives the mean minus and plus three sigma of the 40 samples, the statistic that the row judges.

| Row | Unit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| offset | mV | -7.0985 to 6.0589 |  |  |  |  |
| offset_corners | mV | 0.0208 | 0.0208 | 0.0208 | 0.0208 | 0.0208 |
| noise | mV | 0.2803 | 0.3207 | 0.2493 | 0.2771 | 0.2838 |
| decision_time | ns | 22.0042 to 22.0109 | 21.4397 to 21.4442 | 22.9914 to 22.9941 | 21.8857 to 21.8898 | 22.1267 to 22.1376 |
| supply_current | uA | 21.5278 to 30.4977 | 21.1658 to 30.0900 | 22.1586 to 31.1542 | 21.5502 to 30.5262 | 21.5064 to 30.4669 |
| kickback | mV | 0.0629 to 0.1091 | 0.0604 to 0.1050 | 0.0615 to 0.1095 | 0.0649 to 0.1119 | 0.0609 to 0.1063 |
| kickback_large_input | mV | 0.1346 to 44.8840 | 0.1173 to 45.0450 | 0.1481 to 45.3440 | 0.1408 to 45.3370 | 0.1285 to 44.4620 |
| stress_idle | V | -3.3000 | -3.3000 | -3.3000 | -3.3000 | -3.3000 |
| stress_equalize | V | 3.3000 | 3.3000 | 3.3000 | 3.3000 | 3.3000 |
| stress_remove | V | 3.3000 | 3.3000 | 3.3000 | 3.3000 | 3.3000 |
| offset_common_mode | mV | -7.1251 to 6.0731 |  |  |  |  |
| decision_memory | mV | -0.0001 to 0.0095 |  |  |  |  |
| switch_order | ps | 0.0000 | 0.0000 | 0.0000 | 0.0000 | 0.0000 |
| removal_drift | mV | 2.6810 | 2.7330 | 2.7380 | 2.6750 | 2.6810 |
| settling | mV | 0.0002 to 0.0003 | 0.0002 to 0.0005 | 0.0002 | 0.0002 to 0.0003 | 0.0003 |
| memory_corners | mV | -0.0001 to 0.0095 | -0.0005 to 0.1900 | 0.0001 | -0.0002 to 0.0104 | -0.0001 to 0.0084 |

| Row | Limit |
|---|---|
| offset, offset_corners | -15 to 15 mV |
| noise | 0.4 mV rms at most |
| decision_time | 30 ns at most |
| settling (own row) | 0.1 mV at most |
| supply_current | 60 uA at most |
| kickback | 1.5 mV at most |
| stress_idle | -1.0 V at most (the second decision must be wrong) |
| stress_equalize, stress_remove | 1.0 V at least |
| switch_order (own row) | 100 ps at most |
| removal_drift (own row) | 50 mV at most |
| offset_common_mode (stretch) | -15 to 15 mV |
| memory_corners (own row) | -0.5 to 0.5 mV |
| decision_memory (stretch, tt) | -0.5 to 0.5 mV |
| kickback_large_input | 1.5 mV at most |

The mismatch samples of the offset bench, by mode and input common mode:

| Point | Samples | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |
|---|---|---|---|---|---|
| tt_mode_0_vcm_0.8 | 40 | -0.526 | 2.200 | -7.125 | 6.073 |
| tt_mode_0_vcm_1.65 | 40 | -0.520 | 2.193 | -7.098 | 6.059 |
| tt_mode_0_vcm_2.5 | 40 | -0.501 | 2.189 | -7.067 | 6.065 |
| tt_mode_2_vcm_1.65 | 40 | -0.520 | 2.193 | -7.098 | 6.059 |

Without mismatch the search ends on the same step at every corner and in every mode, so the schematic's own offset lies within that step of 0.125 mV, well below the 1 mV that the stress rows allow after extraction. The samples give the same offsets in modes 0 and 2 to within the search's last step, because in both modes the gates carry the settled input when the latch starts.

On the memory bench's 56 ns clock, a full-scale step of the opposite sign moves the offset of the next decision by 0.19 mV at ss_hot in idle mode and by 0.01 mV at most at the other corners, inside the 0.5 mV of `memory_corners` and of the stretch row `decision_memory`. A full-scale step that lasts a whole 1 us step, as at the SAR's 1 MHz clock, moves it further. In both mitigation modes the gates wait at VCM and the move stays below 0.001 mV. See t_p and the preamplifier's recovery, above.

### t_p and settling

The tdec bench measures t_p from CLK rising to COMP_CLK at VDD/2, and the preamplifier's distance from its settled output, referred to the input, when COMP_CLK reaches 10% of VDD and the latch's tail begins to conduct. The settling margin is the time from the last moment at which that distance was above 0.1 mV until then. In idle mode the gates have carried the input since the operating point, so the margin only says that the preamplifier never left it. In the mitigation modes the gates return from VCM at CLK rising, and the margin is the one that t_p must keep.

| Corner | t_p (ns) | Decision time (ns) | Distance at the latch's start (mV) | Settling margin, modes 1 and 2 (ns) |
|---|---|---|---|---|
| tt | 21.18 to 21.19 | 22.00 to 22.01 | 0.0003 at most | 15.32 at least |
| ss_hot | 20.43 | 21.44 | 0.0005 at most | 12.81 at least |
| ff_cold | 22.27 | 22.99 | 0.0002 at most | 17.48 at least |
| sf | 21.06 | 21.89 | 0.0003 at most | 15.20 at least |
| fs | 21.31 to 21.32 | 22.13 to 22.14 | 0.0003 at most | 15.45 at least |

### Reconnection loss

In both mitigation modes the gates meet the floating plates at VCM, so they take a fraction alpha of the held difference. The kickback bench prints alpha as the loss at the moment the latch starts, from the same runs as its rows. The loss falls at large residues because the input device on the high side turns off.

| Residue (V) | Corner | alpha, modes 1 and 2 |
|---|---|---|
| 0.001 | tt | 0.0462 |
| 0.001 | ss_hot | 0.0445 |
| 0.001 | ff_cold | 0.0480 |
| 0.001 | sf | 0.0469 |
| 0.001 | fs | 0.0454 |
| 0.1 | tt | 0.0462 |
| 0.1 | ss_hot | 0.0445 |
| 0.1 | ff_cold | 0.0481 |
| 0.1 | sf | 0.0470 |
| 0.1 | fs | 0.0454 |
| 1.65 | tt | 0.0272 |
| 1.65 | ss_hot | 0.0273 |
| 1.65 | ff_cold | 0.0275 |
| 1.65 | sf | 0.0275 |
| 1.65 | fs | 0.0269 |

At 1.65 V the plates lose 2.7% of the difference, which is why `kickback_large_input` misses its 1.5 mV. In modes 1 and 2 the row gives 4.45 to 4.81 mV at 100 mV and 44.46 to 45.34 mV at 1.65 V over the five corners, while idle mode stays at 0.90 mV or less. At 1 mV and 100 mV alpha is 0.0445 to 0.0481 at every corner, so the loss alone reaches 1.5 mV at 31 to 34 mV of residue. That range is worked out from the table, not measured. The specification's kickback row names no residue, so kickback is missed on the schematic in modes 1 and 2 above about 30 mV, and the row stays in `signoff/pending`. The behavioural SAR study judges the same loss against the converter's DNL (`pawtile:sar-mitigation`).

### The specification benches

| Bench | Method |
|---|---|
| `benches/offset.sp` | ten decisions, each from the mode's resting state, halving an interval of -64 to 64 mV, shifted by a third of its last step so that no decision falls on an input of exactly zero. It prints no value when every decision has the same sign |
| `benches/noise.sp` | `.noise` from a differential source at the pins to DN - DP, in idle mode with CLK low, so the series switches are in the path and the latch is in reset. The output noise from 1 kHz to 10 GHz is divided by the gain at 1 kHz |
| `benches/tdec.sp` | one decision at vod from the mode's resting state. The settled output and the gain come from two operating points in idle mode, at vod and at -vod, so that the gain is a slope and the offset does not enter it. A wrong or missing decision prints no time |
| `benches/supply.sp` | four cycles of a 1 MHz clock on a 10 mV residue that changes sign after each rising CLK. Every decision must follow its residue, and the mean current of the VDD source, which carries the IBIAS branch too, is printed |
| `benches/kickback.sp` | plates of 2 pF sampled at vcm plus and minus vid/2 and left floating 2 ns before CLK rises. The largest move of their difference over one full cycle of 1 us, from 1 ns before the reconnection until 1 ns before the next |
| `benches/memory.sp` | two runs on a clock of 56 ns rather than two trip-point searches, which would take about four times as long, each half of which outlasts t_p. The first makes one decision on 1 mV from the mode's resting state. The second makes a decision on -1.65 V, the full-scale step of the opposite sign, and then one on 1 mV, reached 1.2 ns after the second rising CLK. The difference of the preamplifier's outputs when the latch starts each 1 mV decision, over the gain from two operating points in idle mode, is the move of the offset, because the latch resets fully in between |

Each deck checks its parameters before it simulates. A missing parameter stops ngspice at parse time, and a mode other than 0, 1 or 2 or a vod below 1 uV ends the run with an error line, so the run gives no figure.

The offset bench changes the input sources in place (`alter`) before each decision rather than through `alterparam` and `reset`. Each `reset` parses the netlist again, about 0.2 s a decision, which would add about 2 s to every run. A run keeps its mismatch sample either way, and each decision still starts from a fresh operating point. The binary search was compared once with a slow ramp of the input over 32 decisions on a copy of the reference with one input device of 18 um (`tests/test_comparator_benches.py`): the search found -11.229 mV and the ramp turned between its decisions at -11.237 and -11.116 mV, at -11.177 mV, 0.05 mV apart (pytest on a clean clone of commit 398ba10).

The fault `half_input` (`tests/faults/half_input.patch`, one input device with 4 of its 8 fingers) must fail the offset row, and signoff's faults check plants it in a copy of the project. In `signoff run signoff/comparator.toml --only faults` on a clean clone of commit 398ba10 every decision of every sample came out positive, so the trip point lay below the search's interval of -64 mV, no offset was printed, and the row failed in all 80 runs.

### Switch order

`benches/switch_order.sp` changes EQ and RM between all four mode states at four places in the clock cycle: at CLK rising, after the decision while GATE_CTRL is high, at CLK falling, and with CLK low once the latch has reset. Over its six parts each of these places meets all twelve changes between two states, including both bits at once. INP and INN sit at 0 V and 3.3 V in parts 1 and 2, at VCM and 0 V in parts 3 and 4, and at 3.3 V and VCM in parts 5 and 6, so that each gate sees each level. The clock has a period of 100 ns, so that each half outlasts t_p and the changes after the decision and with CLK low come after the latch has decided and reset. The stimulus is written by `benches/switch_order_stimulus.py` (`make switch-stimulus`).

The bench judges the devices' currents, not their control lines, because a switch near a rail conducts until its gate is within a threshold of that rail. `benches/switch_order.py` reads the current through the series switch, the VCM tie and the VDD tie of each gate and prints the longest time for which two of them carry more than 1 uA at once. The discharge of a gate into VCM at the start of the VCM phase does not count, because the other two switches carry no current then. The bench fails when RDY does not rise once per cycle, and when any of the six switches never carries 1 uA, since the stimulus would then not have exercised it. It reads the device currents by their names in the schematic, so it cannot run on an extracted netlist until the layout's devices can be found in the same way.

A planted ordering error (`tests/faults/tie_from_gate_ctrl.patch`, the VCM tie of GP driven straight from GATE_CTRL) must fail the row, and signoff's faults check plants it in a copy of the project. In the same run of the faults it failed all 30 runs of the row, with overlaps of 12.6 to 100.3 ns.

### Removal drift

`benches/removal_drift.sp` samples the top plates, 2 pF per side, at VCM minus and plus 0.5 mV and leaves them floating. It then runs ten consecutive decisions in removal mode, with a clock of 60 ns. The SAR register in the testbench holds OUTP - OUTN while RDY and CLK are high, and from the second rising CLK on, each stored bit moves the bottom plates by 2 mV differentially against the decision within 1 ns. The residue therefore alternates between -1 mV and +1 mV, and the tenth decision sees +1 mV. The bench prints the largest move of the plates' common mode, taken 1 ns before each rising CLK against its value before the first decision, and it prints no value when the last decision is wrong or the last residue is not within 0.5 mV of 1 mV, which a wrong decision earlier in the loop would cause.

A clock of 60 ns rather than 1 us keeps the run short, and each half of it still outlasts t_p. The comparator itself is the same at either clock, and only the plates' leakage would act for about 17 times longer at 1 us, which the bench does not cover.

The same bench with the VCM phase taken out (`tests/faults/no_vcm_phase.patch`, which ties the gates to VDD whenever GATE_CTRL is high in removal mode) is checked against a hand calculation in `tests/test_removal_drift.py`. ngspice reports a gate capacitance of 57.20 fF for one input device with its gate at VCM and 34.33 fF at VDD, 45.77 fF on average, so Cg (VDD - VCM) / 2 pF gives 37.76 mV a decision. The bench finds 38.66 mV at the first decision (pytest on a clean clone of commit 398ba10). The same patch is planted as the fault `no_vcm_phase`, which must fail the row, and in that run of the faults it moved the common mode by 345 to 351 mV over the ten decisions at the five corners.

## Stress

### Stress model

ngspice has no model of short-term threshold instability, so the benches add one, and `benches/bti.toml` holds its only numbers. The shift of each input device is its gate stress passed through one first-order low-pass filter, times a gain of 3.241 mV/V, with a time constant of 0.25 us. The stress is the PMOS's source-to-gate voltage, clamped at zero, so a device that is off recovers toward no shift. A shifted device behaves as if its gate were higher by the shift. After 1 us at 1.1 V the shift is 3.50 mV, the figure that the reference paper quotes in Section II.

The model has two forms, both read from that file. `benches/stress_model.py` gives the numpy form, with the exact first-order update for a constant stress. `benches/stress_rewrite.py` gives the ngspice form. It flattens the comparator and moves the gate of every sg13_hv_pmos on GP or GN (or on a piece `GP__n` of an extracted net) to a net of its own, behind a behavioural voltage source. That source lifts the gate by the voltage of a filter node, which is fed by a behavioural current of gain times the clamped stress into 1 ohm in parallel with 0.25 uF. The stress is taken from the device's source to GP or GN, ahead of the shift. The rewrite refuses a netlist that lacks GP or GN, or that has no such device on either of them.

### Stress bench

`benches/stress.py` is a command bench. It rewrites the netlist that signoff gives it, includes signoff's header for the corner, runs its own decks with one ngspice thread each, and exits non-zero when a run fails. Each deck runs two steps of 1 us on plates of 2 pF per side. Each plate is held at its step's level through 100 ohm from the rising CLK until 1 ns before COMP_CLK rises, and then left floating. The held plates take back the reconnection loss, so the second decision sees the stress shift alone, and the loss is judged by the kickback rows and the SAR study instead.

In each mode the bench first finds the trip point after a neutral first step (a difference of zero). It halves -16 to +16 mV nine times, with the interval shifted by a third of its last step (0.0208 mV), so that no trial sits at exactly zero, where the mismatch-free schematic is metastable and the kit's models stalled a transient at fs. It then runs a first step of +1.65 V and a second step of the trip point plus 1.25 mV, and prints the second decision as OUTP - OUTN, 60 ns after CLK, signed so that a correct decision is positive. After a positive first step the device on INN carries more stress, so the shift pushes the next decision negative, and a small positive input is the one that it can overturn. The plates are released at times taken from the runs themselves: when COMP_CLK rose more than 0.25 ns from where the bench placed it, the run is repeated with the measured times.

| Figure | Meaning |
|---|---|
| `idle_v`, `equalize_v`, `remove_v` | the second decision in volts after +1.65 V, at the trip point plus 1.25 mV, correct positive. The rows `stress_idle`, `stress_equalize` and `stress_remove` judge them |
| `*_opposite_v` | the same after a second step of the trip point minus 1.25 mV, which the shift cannot overturn |
| `*_trip_mv` | the trip point after the neutral first step |
| `*_shift_mv` | the shift of the GN devices less that of the GP devices when the second decision starts |
| `*_tp_ns` | t_p of the second step |

From the sign-off in `.ci/run` on a clean clone of commit d9a9947:

| Corner | idle_v (V) | equalize_v (V) | remove_v (V) | opposite, all modes (V) | Trip point, all modes (mV) | Shift, idle (mV) | Shift, modes 1 and 2 (mV) | t_p of the second step, modes 0, 1, 2 (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | -3.30 | +3.30 | +3.30 | +3.30 | -0.0104 | 3.931 | 0.0068 | 21.85, 21.15, 21.15 |
| ss_hot | -3.30 | +3.30 | +3.30 | +3.30 | -0.0104 | 3.983 | 0.0067 | 20.90, 20.34, 20.37 |
| ff_cold | -3.30 | +3.30 | +3.30 | +3.30 | -0.0104 | 3.811 | 0.0069 | 23.16, 22.24, 22.20 |
| sf | -3.30 | +3.30 | +3.30 | +3.30 | -0.0104 | 3.854 | 0.0066 | 21.78, 21.04, 21.04 |
| fs | -3.30 | +3.30 | +3.30 | +3.30 | -0.0104 | 4.006 | 0.0070 | 21.97, 21.28, 21.28 |

The rows' limits are in the Results. The idle mode decides wrong at every corner and both mitigation modes decide right, so the three rows are met on the schematic. The shift left at the second decision is 3.81 to 4.01 mV in idle mode and below 0.007 mV in the mitigation modes, where the gates wait at VCM from the first decision on. The trip point after the neutral step is the same in every mode and at every corner, the middle of the search's last step, so the schematic trips within 0.031 mV of zero. t_p of the second step is 0.56 to 0.96 ns longer in idle mode than in the mitigation modes. In idle mode the gates step down from the full-scale residue and the tail swings with them, which moves the delay's bias (see t_p and the tail's swing), while in the mitigation modes they come from VCM. The same bench after a second step of the opposite polarity decides right in every mode.

The fault `open_eq_switch` (`tests/faults/open_eq_switch.patch`) joins the VCM side of GP's equalization tie to GP itself, so that the tie can no longer pull GP to VCM, and it must fail `stress_equalize`. Until the layout is drawn it patches the schematic. In equalization mode GP then keeps its input level after the decision while GN waits at VCM, so the shift at the second decision is 2.03 to 2.22 mV, beyond the 1.25 mV window, and the second decision comes out wrong at all five corners (the faults check in the same run). In removal mode the cut leaves GP at VDD from CLK falling until the reconnection, so the neutral search already sees a shift, places the trip point at +2.68 to +2.86 mV, and that row stays met.

### SAR study

The behavioural 10-bit SAR (`benches/sar.py`) runs the numpy form of the stress model in a loop with the timing of this datasheet. The range is plus and minus 1.65 V differential, and each step takes 1 us. Each bit is applied to the CDAC on the next rising CLK, the latch decides t_p after it, and the series switches open at the decision time. In idle mode the gates follow the top plates for the whole step. In equalization mode they are tied to VCM from the decision until the next rising CLK, and in removal mode to VDD until CLK falls and then to VCM. Every conversion starts from the balanced resting state and samples its input for one step, with the gates on the input in idle mode and at VCM otherwise. In modes 1 and 2 each reconnection takes a fraction alpha(r) of the residue r from the plates for good. The transition levels come from a bisection on every code edge, and missing codes, monotonicity and the code error against an ideal converter come from a sweep of 64 inputs per LSB.

The loop's inputs are measured on the schematic by `make sar-inputs` (`benches/sar_inputs.py`) at tt, ss_hot and ff_cold: alpha from the kickback bench at plus and minus 1 mV, 10 mV, 100 mV, 0.4 V and 1.65 V in modes 1 and 2, the tail voltage against the gates' difference (`benches/tail_voltage.sp`), and t_p and the decision time from the tdec bench at 1 mV. Each of the three tables records the fingerprints of the netlist and deck that made it, and `tests/test_sar_inputs.py` fails when either has changed since. The stress of each device in the loop is the tail voltage less its gate voltage, clamped at zero.

| Residue (V) | alpha at tt | alpha at ss_hot | alpha at ff_cold |
|---|---|---|---|
| 0.001 | 0.0462 | 0.0445 | 0.0480 |
| 0.01 | 0.0462 | 0.0445 | 0.0480 |
| 0.1 | 0.0462 | 0.0445 | 0.0481 |
| 0.4 | 0.0405 | 0.0409 | 0.0402 |
| 1.65 | 0.0272 | 0.0273 | 0.0275 |

Modes 1 and 2 agree within 0.0001, and so do both signs of the residue. `make sar-study` writes the report `doc/sar_study.md` and the plot below, and `make check` runs the loop again and fails when the report differs from the committed one.

From `make sar-study` on commit 996b421. `make check` runs the loop again on every run, and in the run on commit d9a9947 its report came out the same:

| Mode | Corner | Missing codes | Worst DNL (LSB) at code | Worst code error (codes) | Monotonic |
|---|---|---|---|---|---|
| 0 (idle) | tt | 0 | -0.768 at 255 | 1 | yes |
| 0 (idle) | ss_hot | 0 | -0.770 at 255 | 1 | yes |
| 0 (idle) | ff_cold | 0 | -0.764 at 255 | 1 | yes |
| 1 (equalization) | tt | 218 | -1.000 at 1 | 29 | yes |
| 1 (equalization) | ss_hot | 218 | -1.000 at 1 | 29 | yes |
| 1 (equalization) | ff_cold | 220 | -1.000 at 1 | 29 | yes |
| 2 (removal) | tt | 218 | -1.000 at 1 | 29 | yes |
| 2 (removal) | ss_hot | 220 | -1.000 at 1 | 29 | yes |
| 2 (removal) | ff_cold | 220 | -1.000 at 1 | 29 | yes |
| 1 (equalization, no loss) | tt | 0 | -0.001 at 255 | 0 | yes |
| 1 (equalization, no loss) | ss_hot | 0 | -0.001 at 255 | 0 | yes |
| 1 (equalization, no loss) | ff_cold | 0 | -0.001 at 255 | 0 | yes |
| 2 (removal, no loss) | tt | 0 | -0.001 at 255 | 0 | yes |
| 2 (removal, no loss) | ss_hot | 0 | -0.001 at 255 | 0 | yes |
| 2 (removal, no loss) | ff_cold | 0 | -0.001 at 255 | 0 | yes |

![DNL of the behavioural SAR at tt in each stress mode](sar_dnl.png)

In idle mode the stress moves the transitions whose previous residue was large. The twelve codes of largest |DNL| are the two sides of 127/128, 255/256, 383/384, 639/640, 767/768 and 895/896, where the previous residue was 0.41 or 0.83 V, and `tests/test_sar.py` holds that set at tt. The worst is 0.768 LSB at 255/256 and 767/768. An earlier estimate gave about 0.67 LSB for a decision about 50 ns after CLK. At a t_p of 21.2 ns less of the shift has decayed: 3.241 mV/V x 0.825 V x exp(-21.2 ns / 0.25 us) = 2.46 mV, or 0.76 LSB.

Without the reconnection loss, both mitigation modes cut the stress's DNL to 0.001 LSB, as the reference paper reports. With the measured loss they are far worse than idle: the plates lose 2.7 to 4.8% of every residue, which leaves 218 to 220 missing codes and a code error of 29 codes at the ends of the range, where the first reconnection takes 2.7% of the input. The transfer stays monotonic in the sweep. The own row `pawtile:sar-mitigation` therefore stays open. A remedy is not designed yet. The candidates are a precharge of GP and GN from replica followers of INP and INN at the start of t_p, so that the gates meet the plates at their own levels, and a SAR with redundancy. A correction with fixed weights does not serve, because alpha depends on the residue and the corner (design review, finding 15).

### Second opinions

| Figure | Second opinion | Result |
|---|---|---|
| ngspice shift after 1 us at 1.1 V (`tests/test_stress.py`, `tests/cases/stress_pulse.sp`) | the numpy form | 3.4998 mV against 3.4998 mV. The gate terminal sits above GP by the same shift, and a device whose gate is above its source keeps no shift |
| the loop's trace of one input, -0.8255 V in idle mode at tt, through its first three steps (`tests/test_sar.py`) | worked out on paper in the test's docstring, and the same three steps recomputed with plain arithmetic in each mode | the shift difference at the second decision is 2.4572 mV on paper and in the loop, and it overturns the -0.5 mV residue |
| alpha at 1 mV from the kickback bench, tt, mode 1 | Cg / (Cg + 2 pF), with Cg from an AC analysis of the gate node at 100 kHz (`benches/gate_node_capacitance.sp`, `tests/test_sar_inputs.py`) | 0.04617 against 0.04749, 2.8% apart. Cg is 99.71 fF per side, of which the input device's own Cgg is 57.20 fF. The rest is the Miller part of Cgd at a preamplifier gain of about 4.1 and the switches' junctions |

## Running the benches

Each bench runs from the project's root:

```sh
signoff sim signoff/comparator.toml offset --corner tt
signoff sim signoff/comparator.toml tdec --corner ss_hot
signoff sim signoff/comparator.toml stress --corner tt
make delay-bias
make pair-size
make sar-inputs
make sar-study
```

`benches/comparator_deck.py` runs a deck on any netlist of the comparator outside signoff, with the kit's models at a named corner, which is how the tests plant their faults. The decks use Gear integration with trtol=1, skip the first Newton solve of the operating point (noopiter), and keep ngspice's longest step at 1 ns or less around the clock's edges (0.5 ns in switch_order, 2 ns in supply, which has the longest quiet stretches). With a looser truncation error (trtol 2, 3 or the default) or longer steps (5 ns and 20 ns in supply, 2 ns in switch_order) the kit's PSP models stall ngspice's transient (timestep too small) now and then, always while the delay's slow edge switches the COMP_CLK buffer or the latch regenerates, and mostly at ff_cold. At ff_cold the first solve of the operating point also ends in NaN. The stall was not traced to a cause. It moves to another edge or run whenever an option changes, so any change of a deck can bring it back, and the settings above are those under which every run named in this datasheet completed. Note that the layout's extracted netlist will need the same trials. The stress bench also adds 1e12 ohm from every node to ground (rshunt), because with the fault `open_eq_switch` GP floats at rest in modes 1 and 2, and at ff_cold ngspice then found no operating point.

`benches/bench_times.py` runs the decks of a sign-off run again at tt, one at a time on one core, and prints how long each took. From a sign-off run on a clean clone of commit 398ba10, pinned to one core with taskset while the other cores were idle:

| Bench | Runs at tt | Least (s) | Most (s) |
|---|---|---|---|
| offset | 3 | 4.6 | 8.1 |
| noise | 1 | 0.4 | 0.4 |
| tdec | 6 | 1.2 | 1.8 |
| supply | 3 | 6.1 | 9.6 |
| kickback | 18 | 2.3 | 4.1 |
| memory | 3 | 2.9 | 5.8 |
| switch_order | 6 | 4.1 | 5.6 |
| removal_drift | 1 | 17.1 | 17.1 |

The stress bench runs its own decks, so `bench_times.py` does not time it. Run by hand at tt on commit 64ca984, pinned to one core while `.ci/run` used the other seven, it took 152 s for 38 runs of two 1 us steps each. Each mode needs nine search runs and two judged runs, and five runs were repeated because COMP_CLK rose more than 0.25 ns from where the bench had placed it. Each mode starts from the last run's COMP_CLK times, but t_p of the second step differs by up to 1 ns between a neutral and a full-scale first step.

Four benches exceed the 8 s that a bench's short form is allowed, each in its slowest mode. offset takes 8.1 s and supply 9.6 s in removal mode, where the ties switch after every decision, removal_drift takes 17.1 s, because its ten decisions keep the transient busy throughout, and stress takes 152 s, above. The steps of the first three cannot be lengthened, because longer steps stall the transient (see above), and a supply run with 20 ns steps between the edges and 1 ns steps for 30 ns after each edge saved 15%, not enough to be kept.

The run of `.ci/run` on a clean clone of commit a5f60b7, held to two cores with taskset and with an empty HOME, passed in 31.6 minutes. That commit still ran the delay at 4:3 of IBIAS, so its benches were shorter than those above. Its sign-off took 826 s for the specification rows and 672 s for the faults, which run one at a time, and under a minute for DRC, LVS, extraction and the rebuilt views. Under `half_input` the faults check runs the offset row's 80 samples again on one core. In a whole run it does not run the specification rows again on a clean copy, which it does when it runs alone (`--only faults` took 27 minutes on this machine).

## Open items

The layout is not drawn yet, so every row stays open in `signoff/pending` and holds only on the schematic. The specification's kickback row names no residue, so kickback is missed on the schematic in modes 1 and 2 above about 30 mV. The behavioural SAR is worse in both mitigation modes than in idle mode, because of the reconnection loss, so `pawtile:sar-mitigation` stays open until a remedy is designed.
