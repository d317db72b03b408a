# Analog core: bias, OTA and CMFB

Each integrator uses one folded-cascode OTA with a PMOS input pair and a switched-capacitor common-mode feedback (CMFB). One bias cell serves both OTAs and also supplies the two common-mode levels of the switched-capacitor network. Both stages use the same OTA cell without parameters. All figures below come from the schematic, simulated with the kit's models at the locked corners.

## Ports

| Cell | Ports |
|---|---|
| bias | vbp vbpc vbnc vbn vcm vcmi vdd vss |
| ota | inp inn outp outn cmc vbp vbpc vbnc vbn vdd vss |
| cmfb | outp outn cmc vcm vbn p1 p1b p2 p2b vdd vss |

| Line | Meaning | Used by | typ | slow | fast | hot_low |
|---|---|---|---|---|---|---|
| vbp | gate of every PMOS current source | ota | 0.779 V | 0.674 V | 0.898 V | 0.688 V |
| vbpc | PMOS cascode gate | ota | 0.527 V | 0.482 V | 0.552 V | 0.424 V |
| vbnc | folding-node reference for the boosters (I·R) | ota | 0.236 V | 0.192 V | 0.315 V | 0.276 V |
| vbn | gate of the fixed folding sinks, CMFB reference | ota, cmfb | 0.310 V | 0.350 V | 0.270 V | 0.344 V |
| vcm | VDD/2, output common mode | cmfb, switched-capacitor network | 0.600 V | 0.570 V | 0.630 V | 0.570 V |
| vcmi | VDD/4, OTA input common mode | switched-capacitor network | 0.300 V | 0.285 V | 0.315 V | 0.285 V |

The OTA's output rises differentially when v(inp) − v(inn) rises. Raising cmc pulls both outputs down.

## Bias

A constant-gm core sets about 9 µA a branch at typ (6.9 µA at slow, 13.6 µA at fast). Its NMOS pair is 6.4/1 and 25.6/1 µm (ratio 4) with an rppd resistor of 32 squares (about 8.4 kΩ at typ). The core's PMOS and NMOS diodes have the same current density and length as the OTA's PMOS sources and folding sinks, so vbp and vbn are taken straight from the core. A start-up branch pulls current through the PMOS diode until vbn rises. It consists of a weak always-on PMOS (0.3/16 µm), a sense NMOS on vbn (8/0.5 µm) that holds the start node near 3 mV in operation, and a kick NMOS on vbp.

The two cascode lines come from I·R drops in rppd resistors fed from mirrors of the core. Because the core current is set by the same kind of resistor, I·R follows VDS,sat of the devices it protects, which grows at hot_low. vbnc is the voltage on a 92-square resistor (0.24 V at typ), and the OTA's boosters hold the folding nodes at vbnc. vbpc is the gate of a diode-connected PMOS replica (28/0.5 µm) sitting on an 80-square resistor from vdd, so that the OTA's PMOS sources see about 0.23 V at typ.

VCM and VCMI come from one string of four equal rppd resistors (28 squares, about 7.4 kΩ each), so the ratios are exact at every corner. Their source impedances are 7.4 kΩ (VCM) and 5.5 kΩ (VCMI), each decoupled by 9.7 pF of cap_cmim (16 plates of 20 × 20 µm), which gives time constants of 71 and 53 ns. The string draws 41 µA at typ. The decoupling is sized for kicks of a few millivolts from the 8.4 pF a side that the network switches. The average charge taken from these nodes must stay small, because 7.4 kΩ against that switched capacitance at 10 MHz would otherwise shift VCM.

| Supply current, typ | bias | OTA with CMFB |
|---|---|---|
| ota_loop, typ, schematic | 82.4 µA | 290.9 µA (each stage) |

At the other corners the OTA draws 212 µA (slow), 435 µA (fast) and 379 µA (hot_low), and the bias 66, 108 and 95 µA. These spreads follow from the constant-gm bias.

## OTA

The tail and PMOS sources run at about 0.6 µA/µm with L = 0.5 µm, so their VDS,sat stays near 0.16 V at hot_low. The sg13_lv NMOS gives gm/gds of only 15 to 40 at the drain voltages available here, so a plain folded cascode reached only 44.6 dB. Each NMOS cascode is therefore regulated by a small booster. An NMOS common-source booster would hold the folding node at one VGS, over 0.3 V at ss and 0 °C, which leaves the NMOS cascode no room at the low end of the swing. The booster is instead a PMOS pair that compares the folding node with vbnc and drives the cascode gate through an NMOS mirror load. Its pair is narrow, with the well on vdd, so that its sources sit high enough for its output to reach the cascode gate near 0.6 V. The NMOS cascode is wide for a low VGS for the same reason.

| Device | W/L (µm) | Current, typ | Reason |
|---|---|---|---|
| tail (vbp) | 288/0.5 | 165 µA | low density for headroom, gm of the pair sets settling |
| input pair, wells on the tail | 128/0.3 each | 82 µA | gm/Id near 19 at VCMI = 0.3 V, wide for settling |
| folding sinks on vbn | 24/1 each | 38 µA | same density as the core's NMOS diode |
| folding sinks on cmc | 54/1 each | 96 µA | split so that cmc settles within 10 mV of vbn |
| NMOS cascodes | 48/0.4 each | 52 µA | wide for low VGS |
| booster tails (vbp) | 20/0.5 each | 11 µA | booster faster than the hold-phase loop |
| booster PMOS pairs, wells on vdd | 1/0.5 | 5.5 µA | high VSG lifts the booster output range |
| booster NMOS mirrors | 2/1 | 5.5 µA | long for booster gain |
| PMOS cascodes (vbpc) | 144/0.5 each | 52 µA | low density for headroom at +0.15 V, hot_low |
| PMOS sources (vbp) | 96/0.5 each | 52 µA | one third of the tail |
| output capacitors, to vss | 4 units of cap_cmim (56 fF) each | | phase margin in the hold phase |

The OTA was first sized for a 110 µA tail. The integrator_settle bench then gave 55.6 ns at slow for stage 1, so every main device was scaled by 1.5 and the input pair widened further, which brings the OTA to 290.9 µA at typ, inside the 300 µA budget of stage 1.

## CMFB

The CMFB has 6-unit sense capacitors from each output to cmc and 3-unit refresh capacitors. While p1 is high the refresh capacitors sit between vcm and vbn. While p2 is high they are placed across the sense capacitors. In steady state this holds v(cmc) − v(vbn) equal to the output common mode minus VCM. The sinks are split so that the OTA needs cmc within 3 to 9 mV of vbn at every corner, and that is the residual common-mode error at the outputs. The switches are tgate cells of 1.8/2.6 µm on the vcm and output side and 0.5/0.3 µm on the vbn and cmc side. They see at most 42 fF.

In ota_loop the CMFB's p1 and p2 pins take the same phases as the integrator's switches. In stage 1 the refresh capacitors therefore join the outputs during the transfer phase (p2), and in stage 2 during the hold phase (p2). The biquad must wire the CMFB the same way, or the bench must follow it.

## Loads in ota_loop

The bench runs the OTA, the CMFB and the bias cell in the real feedback network with tgate switches held in their static states, sized as in the biquad and the weight array (doc/blocks/switches.md). The switches of A are 9.6/0.3 µm on the virtual-ground side and 110/138 µm on the output side, C's are 2.4/0.3 and 24/34 µm, and F's are 0.6/0.3 and 5/8 µm. The weight array is lumped into one capacitor of 78 units a side, and each of its switches stands for the twelve pairs' switches in parallel (9.6/3.6 µm on the bottom plates, 6/108 µm for the top-plate short, 96/144 µm to VCM). Wiring is 50 fF on each virtual ground and 100 fF on each output. The unit is a 3 × 3 µm cap_cmim (13.98 fF).

| Stage, phase | Virtual ground carries | Output carries |
|---|---|---|
| 1, transfer (p2) | D = 305 units, weights 78 units with tops shorted, A = 117 units to the stage 2 output (a source at VCM) | D, C = 27 units sampled to VCMI, CMFB |
| 1, hold (p1) | D, off switches | D, CMFB, off switches |
| 2, transfer (p1) | B = 83 units, C = 27 units (top at VCM), F = 6 units to the output | B, F, external 0 or 1 pF, CMFB, off switch of A |
| 2, hold (p2) | B, off switches | B, A = 117 units to the stage 1 virtual ground (a source at VCMI), external 0 or 1 pF, CMFB |

The loop gain is measured by double injection (a voltage run and a current run at the same break, T = (Tv·Ti − 1)/(Tv + Ti + 2), exact for one loop). The differential loop is broken at the input gates, the common-mode loop at the CMFB's control gate. The virtual grounds and the control node have no DC path in a static phase. The bench gives them 1 MΩ in the operating point and 1e15 Ω in the AC analysis, where their effect lies far below 1 Hz. Two servos set the operating point only: one holds the output common mode at VCM through the control node, and one places the differential output at the centre or at either end of the swing (±0.3 V for stage 1, ±0.25 V for stage 2). The bench prints the lowest gain and margins over the phases, the swing points and, for stage 2, both loads.

## Results

| Bench, corner (schematic) | Stage | gain_db | pm_deg | cm_pm_deg |
|---|---|---|---|---|
| ota_loop, typ | 1 | 67.02 | 66.21 | 93.82 |
| ota_loop, typ | 2 | 67.20 | 77.95 | 96.13 |
| ota_loop, slow | 1 | 68.03 | 66.06 | 93.68 |
| ota_loop, slow | 2 | 68.18 | 82.12 | 95.72 |
| ota_loop, fast | 1 | 63.95 | 66.30 | 94.88 |
| ota_loop, fast | 2 | 64.62 | 76.22 | 97.13 |
| ota_loop, hot_low | 1 | 62.88 | 66.37 | 94.61 |
| ota_loop, hot_low | 2 | 63.67 | 80.79 | 96.86 |

The design targets of 62 dB, 65° and 55° are met at every corner, and so are the specification's rows. The margin to the 65° target is small (1.06° at slow).

The lowest gain is always at an end of the output swing, and the centre is 0.3 to 1.7 dB higher. The lowest differential margin of stage 1 is in its hold phase, where the crossover is 210 to 280 MHz against 45 to 65 MHz in transfer. In stage 2 the lowest margin is in the transfer phase with no external load (crossover 120 to 150 MHz), and the slowest loop is the hold phase with 1 pF and A (crossover 42 MHz at slow). The common-mode loops cross over between 14 and 59 MHz.

| Bench, corner (schematic) | settle_us |
|---|---|
| startup, typ | 0.785 |
| startup, slow | 0.815 |
| startup, fast | 0.745 |
| startup, hot_low | 0.810 |

The startup bench ramps the supply from 0 to VDD in 10 µs and measures from the moment it reaches 90 percent until the core current (the voltage across the core resistor) stays within 1 percent of its final value. Both OTAs load the bias, with their control gates on vbn. The core starts early in the ramp at every corner and then follows the supply, so the figure is set by the ramp itself.

| Bench, corner (schematic) | Stage | Settling to 0.05 percent |
|---|---|---|
| integrator_settle, typ | 1 | 24.6 ns |
| integrator_settle, typ | 2 | 12.9 ns |
| integrator_settle, slow | 1 | 34.6 ns |
| integrator_settle, slow | 2 | 19.2 ns |
| integrator_settle, fast | 1 | 18.5 ns |
| integrator_settle, fast | 2 | 8.3 ns |
| integrator_settle, hot_low | 1 | 26.8 ns |
| integrator_settle, hot_low | 2 | 14.4 ns |

integrator_settle holds each integrator in its transfer phase with the ota_loop loads (stage 2 with 1 pF) and steps the charge in through the switches with 200 ps edges. Stage 1 takes a step of vref/2 a side on the 78 weight units, and stage 2 a step of 0.15 V a side on C. Its switches are those of the biquad, and those of the weight array lumped for the twelve pairs as in ota_loop. The top-plate short is split into two halves of twice the lumped width that meet at the stepped source. The figures come from `signoff sim benches/records/records.toml integrator_settle --corner typ,slow,fast,hot_low --at stage=1,2`. With the earlier switch estimates (2.2 µm on the 0.3 V side, 7.5 µm for A's virtual-ground side, 25 µm at mid-rail) stage 1 took 38.9 ns at slow, only 1.1 ns inside the 40 ns target. The bench contains no slewing from a larger step and no clock feedthrough. Because every main corner meets the 40 ns target, the crossings configuration holds the bench to 40 ns as a row of its own (the datasheet's Crossings section), while the main configuration has no row on it.

## Integrator 1 on the drawn leaves

benches/integrator_settle.sp sized the OTAs with lumped loads. Once both capacitor leaves were drawn, their wiring became integrator 1's largest load, so benches/integrator1_settle.sp runs integrator 1's transfer phase on the extracted weight array and biquad core, with the OTA, CMFB, bias, clock generator and weight drivers from their schematics. Three clocks run with every pair unselected. Then every pair of every set is selected straight for one sampling phase, which puts a step of about 64 mV on integrator 1's differential output, and CLK stays low for four clocks, so the transfer phase never ends. The bench prints the output's error at the time that the previous clock's p2 lasted, in percent of the step (end_error_pct), and the row integrator1_settle in signoff/cobwave.toml holds it at every corner (signoff/biquad_core.toml lists tgate without a layout, which leaves a bench with the OTA's schematic unmeasured there).

The limit comes from what the error costs in THD at slow. The ideal charge equations give −86.15 dBc, and the capacitor core's target is THD within 0.5 dB of that, so whatever settling adds may cost at most 0.5 dB, an amplitude of 1.72e-5 of the fundamental (−95.3 dBc) on top of the floor. On the strip floorplan of the first drawn core, the bench read −0.277 percent at slow while the generator read −82.18 dBc, an excess of 6.02e-5 (−84.4 dBc). Taking all of that excess as settling, and the excess as proportional to the error, the 0.5 dB target allows 0.277 × 1.72/6.02 = 0.079 percent, so the row's limit is ±0.08 percent. With both leaves from their schematics and the parent's lumped wire estimates, the bench read −0.026 percent at slow, where the generator with the biquad core from its schematic read −85.6 dBc.

| View at slow | end_error_pct | Generator THD |
|---|---|---|
| both leaves from their schematics (run sch_slow) | −0.026 % | −85.6 dBc (core from its schematic) |
| strip floorplan, both leaves extracted (run strip_slow, commit 4ede1ca's layouts) | −0.277 % | −82.18 dBc |

Both bench runs used `signoff sim signoff/biquad_core.toml integrator1_settle --corner slow`, the first with --schematic. The bench at reltol 1e-5 (records integrator1_settle_tight, run strip_slow_tight) read −0.2774 percent on the strip at slow, against −0.2773 percent at the row's reltol 1e-4. A run at slow takes about 16,400 Newton iterations (100 to 120 s of CPU).

## Mismatch spread

`make ota-spread` runs ota_loop at typ for both stages with 30 fixed mismatch seeds (`signoff sim benches/records/spread.toml ota_loop --corner typ --samples 30`, about 23 minutes on two cores). It is not part of CI. The figures come from the schematic.

| Figure, typ, 30 seeds (schematic) | Stage | Mean | Sigma | Worst |
|---|---|---|---|---|
| gain_db | 1 | 67.02 dB | 0.18 dB | 66.37 dB |
| gain_db | 2 | 67.21 dB | 0.16 dB | 66.65 dB |
| offset_mv | 1 and 2 | 0.007 mV | 1.18 mV | 2.45 mV |

offset_mv is the input-referred offset. The bench reads it in the operating point of the transfer phase at the centre of the swing, where the servo holds the output near zero through the virtual grounds, as the output over the gain less the differential input. Without mismatch it is below 1 nV. Both stages run the same OTA and bias cells, so a seed draws the same devices for both and their offsets agree within 1 µV. The offsets are therefore one set of 30 draws. Sigma is the sample standard deviation, and the worst gain is the lowest over the phases and the swing, as in the main rows.

The records configuration holds every sample to the 55 dB of ota_gain, and the offset to 10 mV at three sigma about the mean. The offset reached −3.53 to +3.54 mV at three sigma. The 10 mV bound rests on the offset10mv record (generator bench at typ, extracted weight array, the rest schematic), where 10 mV at OTA1's input gave THD of −85.53 dBc, H2 of −98.8 dBc and H3 of −94.2 dBc. Every harmonic stays at least 16 dB under the THD budget's −78 dBc for imbalance and common mode (Cobwave architecture, Budgets) and THD does not rise, because every pair switches at every clock and the offset gives a DC term. An earlier version of this page gave −80.4 dBc for that H2, a figure no longer backed by any record.

## Not covered

Only the OTA's gain and offset were run with mismatch. The common-mode error of 3 to 9 mV comes from the nominal mirror ratios only. The CMFB was checked in static phases only. Its clocked behaviour, the charge injection of its switches and the VCM and VCMI disturbance from the full network are left to the biquad and generator benches.
