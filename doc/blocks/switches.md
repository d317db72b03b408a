# Clocking and switches: clockgen, tgate, weight_driver

The clock generator makes the two non-overlapping phases and their delayed copies for every switch of the biquad and the weight array. Each weight pair has a driver that gates the phases with the pair's select and sign. Every switch is a transmission gate whose widths are set per switch family. All figures below come from the schematic, simulated with the kit's models at the locked corners by the benches named in each table.

## Ports

| Cell | Ports |
|---|---|
| clockgen | clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss |
| tgate | a b on onb vdd vss, parameters wn, wp, l (default 0.13 µm) |
| weight_driver | sel sign p1 p1d p2 p2d bot botb ref refb cm cmb sht shtb str strb crs crsb vdd vss |

| Pin | Meaning |
|---|---|
| p1, p2 | phases, high while CLK is high (p1) or low (p2) |
| p1d, p2d | the same phases, rising and falling 0.6 to 0.95 ns later |
| p1b, p1db, p2b, p2db | complements, for the PMOS gates of the switches |
| bot, botb | p1, bottom plates to VCMI |
| ref, refb | p1d and sel, top plates to VREFP and VREFN |
| cm, cmb | p1d and not sel, top plates to VCM |
| sht, shtb | p2d, top plates shorted together |
| str, strb | p2 and not (sel and sign), bottom plates straight to the virtual grounds |
| crs, crsb | p2 and sel and sign, bottom plates crossed |

Sign = 1 means a negative step. Every pair switches at every clock, selected or not. sel and sign may change only while p2 and p1d are both low, a window of about 3.5 ns from p2 falling to p1d rising (3.52 ns at fast, 4.02 ns at slow, from the clockgen runs below), less the decode delay of up to three gates.

## Clock generator

Two cross-coupled NAND gates make the phases. Each NAND output drives a three-stage tapered buffer for the phase and, through one inverter, an identical buffer for its complement. A weak cross-coupled inverter pair between the two first stages keeps each complement within about 50 ps of its phase. The delayed copy comes from two long-channel inverters and a buffer pair of the same kind. The other phase may start only when an inverter that senses the loaded p1d or p2d pin has switched and two long-channel inverters (L = 1.8 µm) have added the gap. Because the sense is taken at the pin, a heavier load than assumed lengthens the gap rather than causing overlap. The generator has 104 MOSFETs.

Each output stage is 40/80 µm (NMOS/PMOS) in 2 µm fingers and was sized for 2 pF on every one of the eight pins. The bench models that load as 1000 µm of switch gate on each phase pair (one tgate with wn = wp = 1000 µm, channel at 0.45 V) plus 0.8 pF of cap_cmim for wiring on each pin. CLK comes from a pulse source through 50 Ω of rppd with 200 ps edges.

| Run (clockgen bench, schematic) | Gap, p1d or p2d falling to p2 or p1 rising (50 %) | Clear gap, last tail at 10 % to first start at 10 % | p1 to p1d delay | Complement skew, worst | Output edges, 10 to 90 % | Supply current |
|---|---|---|---|---|---|---|
| typ, 10 MHz | 2.23 ns | 2.09 ns | 0.62 to 0.70 ns | 43 ps | 136 to 168 ps | 209 µA |
| slow, 10 MHz | 2.53 ns | 2.35 ns | 0.70 to 0.79 ns | 39 ps | 182 to 215 ps | 199 µA |
| fast, 10 MHz | 2.23 ns | 2.12 ns | 0.62 to 0.67 ns | 46 ps | 114 to 135 ps | 224 µA |
| hot_low, 10 MHz | 3.09 ns | 2.89 ns | 0.85 to 0.94 ns | 51 ps | 194 to 229 ps | 199 µA |
| slow, 20 MHz | 2.53 ns | 2.35 ns | 0.70 to 0.79 ns | 39 ps | 182 to 215 ps | 399 µA |
| fast, 5 MHz | 2.23 ns | 2.12 ns | 0.62 to 0.67 ns | 46 ps | 114 to 135 ps | 113 µA |

The two gaps (p1d to p2 and p2d to p1) agree to within 1 ps, and the table gives their minimum. The clear gap is taken from the later of p1d reaching 10 % and p1db reaching 90 % to the earlier of p2 reaching 10 % and p2b reaching 90 %, and the same for the other edge. With a further 200 ps of gating downstream the smallest gap is still 2.0 ns (typ and fast). The timing does not depend on the clock frequency, so the supply current scales with it. Of the 209 µA at typ, about 190 µA charges the assumed load (8 × 2 pF × 1.2 V × 10 MHz). The CLK pin draws 6.5 to 7.0 fF (6.7 fF at typ), taken as the charge from the clock source over one rising edge divided by VDD.

## Transmission gate on-resistance

The tgate_ron bench sweeps the node voltage across 0 to VDD with both terminals within 1 mV of it, the gates at the rails and the bodies at the rails. A 1/1 µm gate peaks at 41.3 kΩ at slow and 16.7 kΩ at hot_low, both near VDD/2.

| Node (V) | TG, slow | NMOS, slow | PMOS, slow | TG, hot_low | NMOS, hot_low | PMOS, hot_low |
|---|---|---|---|---|---|---|
| 0.00 | 780 | 780 | > 10 M | 898 | 898 | > 10 M |
| 0.10 | 995 | 995 | > 10 M | 1.1 k | 1.1 k | > 10 M |
| 0.20 | 1.4 k | 1.4 k | > 10 M | 1.5 k | 1.5 k | > 10 M |
| 0.30 | 2.2 k | 2.2 k | > 10 M | 2.1 k | 2.1 k | > 10 M |
| 0.40 | 4.3 k | 4.3 k | > 10 M | 3.7 k | 3.7 k | 2.1 M |
| 0.50 | 13.1 k | 13.3 k | 994.9 k | 8.4 k | 8.9 k | 154.1 k |
| 0.57 | 37.9 k | 56.8 k | 113.6 k | 15.2 k | 24.3 k | 40.9 k |
| 0.60 | 39.9 k | 138.0 k | 56.2 k | 16.7 k | 43.4 k | 27.0 k |
| 0.70 | 13.4 k | 4.9 M | 13.4 k | 10.4 k | 564.1 k | 10.6 k |
| 0.80 | 6.4 k | > 10 M | 6.4 k | 6.0 k | > 10 M | 6.0 k |
| 0.90 | 4.1 k | > 10 M | 4.1 k | 4.2 k | > 10 M | 4.2 k |
| 1.00 | 3.1 k | > 10 M | 3.1 k | 3.2 k | > 10 M | 3.2 k |
| 1.10 | 2.5 k | > 10 M | 2.5 k | 2.7 k | > 10 M | 2.7 k |
| 1.14 | 2.3 k | > 10 M | 2.3 k | 2.5 k | > 10 M | 2.5 k |

Units are Ω. Each device is one 1 µm finger (tgate_ron, slow and hot_low, schematic).

The tgate splits each device into fingers of at most 2 µm (ng is computed from the width). The kit's NMOS gets stronger per µm as its fingers get wider, about 1.6 times from 0.5 to 2 µm fingers at 0.6 V and hot_low. Single fingers of 100 µm and more gave on-resistances far from a width-scaled device. A 158 µm single-finger PMOS read 270 kΩ at 0.6 V and hot_low, where 32 fingers of the same width read 170 Ω. Widths below were therefore checked on the tgate itself, not scaled from the table.

## Switch sizes

Each family is sized for Ron·C of at most 0.5 ns, a tenth of the OTA's settling time constant, over its node band at slow and hot_low, with minimum channel length. The band covers VCM = VDD/2 (0.57 V at slow) as well as the nominal 0.6 V, and VCMI = VDD/4. The unit capacitor is 13.98 fF. The figures are the worst on-resistance over the band from the tgate_ron bench at slow and hot_low (schematic).

| Switch family | Node band | Capacitance | wn / wp (µm) | Ron, slow | Ron, hot_low | Ron·C, worst |
|---|---|---|---|---|---|---|
| weight top plate to VREFP | 0.705 to 0.745 V | 9 units | 0.3 / 3.6 | 3.44 kΩ | 2.79 kΩ | 0.43 ns |
| weight top plate to VREFN | 0.455 to 0.495 V | 9 units | 3.0 / 0.3 | 3.51 kΩ | 2.48 kΩ | 0.44 ns |
| weight top plate to VCM | 0.55 to 0.62 V | 9 units | 8 / 12 | 3.43 kΩ | 1.45 kΩ | 0.43 ns |
| weight top-plate short | 0.59 to 0.61 V | 4.5 units (9 in series with 9) | 0.5 / 9 | 6.75 kΩ | 3.12 kΩ | 0.42 ns |
| weight bottom plate to VCMI | 0.25 to 0.35 V | 9 units | 0.9 / 0.3 | 3.28 kΩ | 3.07 kΩ | 0.41 ns |
| weight bottom plate to a virtual ground, straight, crossed | 0.25 to 0.35 V | 9 units | 0.8 / 0.3 | 3.78 kΩ | 3.53 kΩ | 0.48 ns |
| biquad A branch, output side | 0.42 to 0.75 V | 117 units | 110 / 138 | 275 Ω | 118 Ω | 0.45 ns |
| biquad A branch, virtual-ground side | 0.25 to 0.35 V | 117 units | 9.6 / 0.3 | 265 Ω | 252 Ω | 0.43 ns |
| biquad C branch, output side | 0.42 to 0.75 V | 27 units | 24 / 34 | 1.18 kΩ | 501 Ω | 0.45 ns |
| biquad C branch, virtual-ground side | 0.25 to 0.35 V | 27 units | 2.4 / 0.3 | 1.16 kΩ | 1.09 kΩ | 0.44 ns |
| biquad F branch, output side | 0.42 to 0.75 V | 6 units | 5.4 / 8.6 | 5.06 kΩ | 2.11 kΩ | 0.42 ns |
| biquad F branch, virtual-ground side | 0.25 to 0.35 V | 6 units | 0.6 / 0.3 | 5.36 kΩ | 4.97 kΩ | 0.45 ns |
| CMFB, at VCM | 0.55 to 0.65 V | 2 units | 1.8 / 2.6 | 16.2 kΩ | 6.74 kΩ | 0.45 ns |
| CMFB, at vbn | 0.25 to 0.40 V | 2 units | 0.5 / 0.3 | 9.92 kΩ | 8.51 kΩ | 0.28 ns |
| biquad reset, VG to VCMI | 0.25 to 0.35 V | 300 units | 0.56 / 0.3 | 5.82 kΩ | 5.39 kΩ | 24 ns |
| biquad reset, OUTP to OUTN | 0.42 to 0.75 V | 300 units | 4.7 / 7.4 | 6.01 kΩ | 2.49 kΩ | 25 ns |

The reset switches are sized for Ron·C of 30 ns against all 300 units, so the integrators clear to 0.1 % within 2 clocks at 10 MHz. The 0.3 µm device in the mainly NMOS and mainly PMOS gates adds almost nothing at slow and is kept only so that every switch is a full transmission gate. The weight sizes are for the 9-unit weight and serve every weight. Since every pair switches at every clock, equal switches inject the same charge at every step.

The capacitor corner cap wcs makes the unit 15.33 fF, so each family also has to hold its limit with the corner's own unit, which the tgate_ron bench prints as rc_corner_over_limit_max beside rc_over_limit_max. Sized for the nominal unit alone, four families exceeded it at slow (the reset short of OUTP to OUTN by 6.3 percent, the weight bottom plate to VCMI, the reset of the virtual grounds and the output side of F). They were widened to the sizes above, and with the corner's unit the worst family is now at 0.993 of its limit at slow (the CMFB switch at VCM) and 0.914 at hot_low (the virtual-ground side of F).

The A branch output switch is the only large one (248 µm of gate a switch). Its size follows from mid-rail operation at slow, where a 1/1 µm gate is near 40 kΩ. With about 1.1 fF per µm of gate, the switches above and the twelve weight drivers put about 0.5 pF on p1d and on p1db and about 0.1 pF on p1 and p1b, and the same on the p2 lines. The assumed 2 pF a pin therefore leaves room for wiring, and the output stages can shrink once the wiring is known.

## Weight driver

sel and sign each enter through one inverter (about 3.6 to 3.9 fF a pin). A NOR of the inverted inputs gives sel and sign, and an inverter of that gives the straight enable. Every output pair is one NAND2 and one inverter: the NAND drives the complement pin and the inverter the true pin. The ungated bot and sht use the same NAND with its second input tied high, so all six paths have one gate delay. The gates are scaled to each pin's switch load so that the delays match, and each inverter runs at about unit fanout, which keeps the complements within 70 ps. The driver has 48 MOSFETs.

The bench loads each pin with the switches of one 9-unit pair from the table above plus 10 fF of cap_cmim for wiring. That is about 12 fF on bot, str, crs (11 fF on their complements), 14 fF on ref and refb, 29 fF on cm, 38 fF on cmb, 11 fF on sht and 21 fF on shtb. The phases come from pulse sources through 50 Ω with 200 ps edges, and sel and sign from sources with 200 ps edges through 50 Ω. The bench steps through (sel, sign) = (0,0), (1,0), (1,1), (0,1) and checks all twelve pins in the middle of p1d and of p2 in each clock.

| Run (weight_driver bench, schematic) | Logic errors | Delay, all paths | Spread between the six paths | Complement skew, worst |
|---|---|---|---|---|
| typ | 0 | 76 to 142 ps | 13 ps | 46 ps |
| slow | 0 | 96 to 189 ps | 22 ps | 70 ps |
| fast | 0 | 62 to 109 ps | 9 ps | 35 ps |
| hot_low | 0 | 93 to 188 ps | 22 ps | 69 ps |

| Path (weight_driver bench, slow, schematic) | From | True pin rising | True pin falling | Complement falling | Complement rising |
|---|---|---|---|---|---|
| bot, botb | p1 | 164 ps | 189 ps | 105 ps | 120 ps |
| ref, refb | p1d | 165 ps | 183 ps | 104 ps | 115 ps |
| cm, cmb | p1d | 145 ps | 167 ps | 96 ps | 110 ps |
| sht, shtb | p2d | 154 ps | 174 ps | 100 ps | 112 ps |
| str, strb | p2 | 165 ps | 189 ps | 105 ps | 120 ps |
| crs, crsb | p2 | 165 ps | 189 ps | 105 ps | 119 ps |

The spread is the widest difference between paths for the same edge. It stays below 23 ps at every corner, so the order of p1 before p1d and p2 before p2d (0.6 ns or more apart) survives the gating.

## Not run or not met

The switch sizes rest on DC on-resistance. Charge injection and clock feedthrough were not simulated, and neither was the settling of a switch with the OTA. No layout exists for these cells, so every figure is from the schematic without extracted wiring. The clock load of 2 pF a pin is an estimate. The biquad and weight array that will drive it were not simulated with these cells. The supply current of the twelve weight drivers was not measured. From their switched capacitance it is estimated at about 30 µA at 10 MHz, which with the clock generator's 209 µA stays within the 300 µA budget for clocks and drivers.
