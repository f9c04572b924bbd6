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
| input pair | two sg13_hv_pmos of 28/1 um in 8 fingers, and two dummies of 3.5/1 um on TAIL with their gates on VDD |
| tail mirror | 1:8, a diode of 4/2 um and an output of 32/2 um in fingers of 2/2 um, with four dummy fingers |
| delay bias | a copy of 5.33/2 um from the tail mirror's gate (IBIAS), 4:3 of IBIAS |
| loads | NMOS diodes of 2/4 um in 5 fingers, beside a cross-coupled pair of 0.4/4 um |
| latch | the `latch` primitive at its default sizes |
| t_p | the `delay` primitive (three starved stages), followed by three inverters that sharpen its edge |
| switches | series and VCM ties: transmission gates of 2/0.5 um NMOS and 4/0.5 um PMOS; VDD ties: 2/0.5 um PMOS |
| logic | 30 gates of the switch logic, and 7 for OUTP, OUTN, DONEb, GATE_CTRL, RDY and DONE, all `inv`, `nand2` and `nor2` at their default sizes |

The floorplan estimate (`make floorplan`) now counts these gates, and comes to 2339 um2 on commit ac6afe3, against 1989 um2 with the 16 gates that it first took from the switch equations (see the README, Floorplan estimate).

### t_p and the tail's swing

The delay's current is a copy of IBIAS from the tail mirror's gate node, so a step on TAIL couples into the delay's bias through the tail device's gate-drain capacitance. The VCM phase keeps TAIL still at the reconnection in both mitigation modes, because the gates arrive there from VCM. TAIL still moves with the residue itself, by about 0.55 V when the residue steps from 1 mV to 1.65 V, and this happens in every mode alike. From `make delay-bias` in the run of `.ci/run` on a clean clone of commit 3e1c84e (schematic):

| Corner | t_p, 1 mV residue, modes 0, 1, 2 (ns) | t_p after a step from 1 mV to 1.65 V (ns) | t_p after a step from 1.65 V to 1 mV, idle (ns) | IBIAS moves during t_p (mV) |
|---|---|---|---|---|
| tt | 15.99, 15.98, 15.99 | 15.45 to 15.51 | 16.55 | 10.6 at most |
| ss_hot | 15.31, 15.29, 15.28 | 14.92 to 14.98 | 15.69 | 10.2 at most |
| ff_cold | 16.94, 16.93, 16.93 | 16.22 to 16.26 | 17.64 | 10.9 at most |

t_p differs by at most 0.032 ns between the modes on a 1 mV residue, so the bias needs no capacitor of its own. A full-scale step shortens t_p by up to 0.72 ns in every mode, but only when the new residue is large, which the preamplifier resolves quickly. A step down to a small residue lengthens t_p in idle mode and leaves it alone in the mitigation modes, where the gates come from VCM. A MOS capacitor of 8/4 um from IBIAS to VDD was tried first and taken out. In trial runs of the removal-drift bench at reltol 3e-4, not kept, ngspice's transient stuck on IBIAS (timestep too small) at tt with the capacitor, and the same runs passed at all five corners without it. The settling of the preamplifier at COMP_CLK, which t_p must cover, is measured by the tdec bench, which is not built yet.

## Results

The two rows below are the project's own rows in `signoff/comparator.toml`. Each runs at every corner of the specification. Both stay open in `signoff/pending` until the layout exists, and their `/schematic` items hold the schematic to them.

| Row | Limit | tt | ss_hot | ff_cold | sf | fs |
|---|---|---|---|---|---|---|
| switch_order: longest overlap of two switches of one gate above 1 uA | 100 ps | 0 ps | 0 ps | 0 ps | 0 ps | 0 ps |
| removal_drift: largest move of the plates' common mode over ten decisions | 50 mV | 3.60 mV | 3.66 mV | 3.69 mV | 3.60 mV | 3.60 mV |

The figures come from `signoff run signoff/comparator.toml` in the run of `.ci/run` on a clean clone of commit 3e1c84e. Each switch_order figure is the worst of the row's six parts at that corner, and all 30 runs gave 0 ps. In every removal_drift run the common mode fell steadily, by 0.33 to 0.40 mV a decision, and the last residue was within 0.01 mV of 1 mV.

### Switch order

`benches/switch_order.sp` changes EQ and RM between all four mode states at four places in the clock cycle: at CLK rising, after the decision while GATE_CTRL is high, at CLK falling, and with CLK low once the latch has reset. Over its six parts each of these places meets all twelve changes between two states, including both bits at once. INP and INN sit at 0 V and 3.3 V in parts 1 and 2, at VCM and 0 V in parts 3 and 4, and at 3.3 V and VCM in parts 5 and 6, so that each gate sees each level. The stimulus is written by `benches/switch_order_stimulus.py` (`make switch-stimulus`).

The bench judges the devices' currents, not their control lines, because a switch near a rail conducts until its gate is within a threshold of that rail. `benches/switch_order.py` reads the current through the series switch, the VCM tie and the VDD tie of each gate and prints the longest time for which two of them carry more than 1 uA at once. The discharge of a gate into VCM at the start of the VCM phase does not count, because the other two switches carry no current then. The bench fails when RDY does not rise once per cycle, and when any of the six switches never carries 1 uA, since the stimulus would then not have exercised it. It reads the device currents by their names in the schematic, so it cannot run on an extracted netlist until the layout's devices can be found in the same way.

A planted ordering error (`tests/faults/tie_from_gate_ctrl.patch`, the VCM tie of GP driven straight from GATE_CTRL) must fail the row, and signoff's faults check plants it in a copy of the project. In the same run it failed all 30 runs of the row, with overlaps of 11 to 80 ns.

### Removal drift

`benches/removal_drift.sp` samples the top plates, 2 pF per side, at VCM minus and plus 0.5 mV and leaves them floating. It then runs ten consecutive decisions in removal mode, with a clock of 50 ns. The SAR register in the testbench holds OUTP - OUTN while RDY and CLK are high, and from the second rising CLK on, each stored bit moves the bottom plates by 2 mV differentially against the decision within 1 ns. The residue therefore alternates between -1 mV and +1 mV, and the tenth decision sees +1 mV. The bench prints the largest move of the plates' common mode, taken 1 ns before each rising CLK against its value before the first decision, and it prints no value when the last decision is wrong or the last residue is not within 0.5 mV of 1 mV, which a wrong decision earlier in the loop would cause.

A clock of 50 ns rather than 1 us keeps the run short. The comparator itself is the same at either clock, and only the plates' leakage would act for 20 times longer at 1 us, which the bench does not cover.

The same bench with the VCM phase taken out (`tests/faults/no_vcm_phase.patch`, which ties the gates to VDD whenever GATE_CTRL is high in removal mode) is checked against a hand calculation in `tests/test_removal_drift.py`. ngspice reports a gate capacitance of 77.4 fF for one input device with its gate at VCM and 47.8 fF at VDD, 62.6 fF on average, so Cg (VDD - VCM) / 2 pF gives 51.7 mV a decision. The bench finds 50.3 mV at the first decision (pytest in the run of `.ci/run` on commit 3e1c84e). The same patch is planted as the fault `no_vcm_phase`, which must fail the row, and in that run it moved the common mode by 436 to 443 mV over the ten decisions at the five corners.

## Running the benches

Each bench runs from the project's root:

```sh
signoff sim signoff/comparator.toml switch_order --corner tt
signoff sim signoff/comparator.toml removal_drift --corner tt
make delay-bias
```

`benches/comparator_deck.py` runs a deck on any netlist of the comparator outside signoff, with the kit's models at a named corner, which is how the tests plant their faults. The decks use Gear integration with trtol=1 and skip the first Newton solve of the operating point (noopiter). With the default tolerances the kit's models leave ngspice's transient stuck on IBIAS while the delay's slow edge switches the COMP_CLK buffer, and at ff_cold the first solve of the operating point ends in NaN.

One part of switch_order takes 4.6 to 5.2 s of one core at tt, and removal_drift takes 16.2 s, above the 8 s that each bench's short form is allowed (ngspice alone on this machine, from the run folders of the run on commit 3e1c84e). Three ways to shorten it were tried and each failed at ff_cold with the transient stuck on IBIAS: the default trtol with a 0.2 ns step limit, trtol=2 and trtol=3.

## Open items

The offset, noise, tdec, supply, kickback, memory and stress benches are not built yet, and neither is the layout. Their rows stay open in `signoff/pending`.
