# mcml_bias, the replica bias cell

mcml_bias makes the two bias rails of every MCML cell on its rows. VRFN sets the tail current of each unit tail, and VRFP sets the resistance of each PMOS load, so that every cell swings the same 0.3 V at every corner without device mismatch. Device mismatch is not held: the PMOS load is near saturation at VOL, so a tail that copies VRFN a few percent off its load's current moves that cell's swing far outside 0.27 to 0.33 V. It is drawn from `cells/mcml_bias/mcml_bias.stick` in the 5.04 um template, 224 sites (107.52 um) wide, and abuts the other cells with all four rails.

| port | direction | use |
|---|---|---|
| IREF | input | reference current, Iu, into the diode |
| VRFN | output (Metal3 rail) | unit tail gate voltage |
| VRFP | output (Metal3 rail) | load gate voltage |
| VDD, VSS | supply | |

## Circuit

The unit diode MD (the unit tail, 0.30/0.52 um in one finger at today's unit) carries IREF, and its gate is VRFN. IREF enters through RF, one rppd segment, so that the IREF pin and the VRFN rail are separate nets.

- The replica branch copies the unit tail on VRFN (MRT) under a pair device (MRP, the buffer's pair, 1.86/0.26 um) whose gate is at VDD, as in a cell whose input is fully switched. It ends in one unit load MRL (0.95/0.52 um) on VRFP, and its drain, rep, is the replica of a cell's low output.
- The swing branch ends in the swing resistor Rsw, twenty-four rppd segments of [segment] in series from VDD (0.5/0.82 um at 11.3 uA). It is fed by two copies of the unit tail side by side (MST1, MST2), so it carries 2 IREF, and its drain, swref, sits 2 IREF x Rsw below VDD, which is IREF across forty-eight segments, the reference string's length (see IREF). Each copy sits under a cascode (MSC1, MSC2, 4/0.5 um in four fingers), which holds the copies' drain at the diode's VDS, so that they carry IREF each whatever the tail's length (DR-30) wherever the supply leaves the cascode room (see Results). Two copies halve the resistor row's length and the devices on the swing node against one copy into forty-eight segments.
- The cascodes' gate, vcas, is VRFN plus a cascode's own VGS at Iu. A stack of a unit-tail diode (MCB) and a cascode diode (MCC) makes it, fed by a PMOS mirror (MPD, MPM, 2.1/0.5 um in three fingers) from one more copy of the unit tail (MCT) whose gate is VRFN alone. A first version held MCT's drain with a cascode of its own on vcas. That closed a loop from vcas through the mirror back to vcas with a state that carries no current, and in the sign-off run of that version the operating point of the extracted cell beside mcml_xor2_x1 failed at ss_cold (`benches/mcml_xor2_x1_dc.sp`, "timestep too small" in the transient fallback). MCT's drain now sits at the PMOS diode's gate (0.60 V at tt and 0.42 V at ss_cold on the schematic at 11.3 uA, against VRFN at 0.64 and 0.72 V), so the stack still carries close to Iu.

An OTA drives VRFP until rep equals swref, so the unit load drops exactly IREF x 48 segments at the replica's current. A cell's tail copies VRFN at its own VDS, and any error of that copy moves only its current, which every figure takes as measured. The OTA is a current-mirror OTA. An NMOS pair (MA, MB, 0.8/1.04 um) on a tail copy of about 2/3 Iu (MOT, the unit tail's W at 1.5 times its L) works into PMOS diodes (MPA, MPB), and the output stage is two common-source devices, MPB2 mirroring one side and MNB mirroring the other through MPA2 and MNA. Its only high-impedance node is VRFP.

The NMOS pair runs at the rep level, only 0.3 V under VDD. Its drains therefore sit VSG of the PMOS diodes below VDD, which leaves the pair in saturation only when the diodes are wide (3.46/0.26 um in four fingers) and the pair is long (1.04 um).

VRFP is the dominant pole. A MOS capacitor of 115 um2 of gate sets it with the smallest rail load, and a larger load only moves it lower. The capacitor is NMOS with its gate at VDD and PMOS with its gate on vcap (MCN1 3.98 um and MCN2 2.16 um wide, MCP 3.46 um wide, each in four fingers 12 um long). The replica node rep is the second pole, and its resistance is dV / Iu, so it falls in frequency as the unit falls (DR-29). The capacitor hangs from VRFP through RZ1 to RZ3, three more segments of [segment], whose zero sits near the crossover with one gate on the rails. Because they are the swing resistor's segments, the zero follows 1 / Iu as the replica pole does, with no size of its own.

At power-up the capacitor lifts VRFP with VDD, which turns the loads off. The start-up device MSU, a PMOS with its gate on rep, its source on VRFP and its drain on VRFN, then conducts, because rep falls with the loads off, and pulls VRFP down until the loop takes over. In lock rep sits 0.4 to 0.6 V above VRFP and MSU is off.

The resistor row is 3.66 um tall, so a segment may be 2.8 um long. A segment's length is set by the reference string of forty-eight, so the row holds every unit from 4.76 uA (2.33 um) to 13.45 uA (0.645 um) on the grid, and the units that carry the two-level trees (4.76 to 6.73 uA in the review's search) among them. `tests/test_sticks.py` draws the cell at 4.76 uA.

## IREF

IREF is specified as a reference voltage across an rppd resistor of the swing resistor's geometry: vref = 0.302 V across forty-eight rppd segments of [segment] in series, copied into the IREF pin. The swing is then IREF x Rsw = vref x Rsw / Rref, a ratio of matched resistors, and does not follow the sheet resistance, which moves by 10 % between the kit's resistor corners. vref is the corner parameter `vref` of the sign-off limits, and every bench and the logic fixture model IREF this way.

## Bench

`benches/mcml_bias_bench.py` is the bias bench. It runs with one buffer on the rails and with 4 pF more on each rail, and it edits the netlist it is given (the extracted one under signoff) to bring rep, swref and the OTA's input on rep out as ports.

| figure | definition |
|---|---|
| phase_margin_deg | loop gain by double injection where the loop is broken between rep and the OTA input that rep drives: a series voltage and then a shunt current, combined as Middlebrook's T; 180 degrees plus its phase where its gain first falls through 0 dB, the smaller of the two loads |
| settle_power_up_ns | last time that VRFP lies more than 1 % of its final value away from it, VDD ramped from 0 in 100 ns, the larger of the two loads, with IREF at its full value from the start of the ramp, and the 4 pF of VRFP returned to VDD |
| settle_step_ns | the same after IREF steps up by 10 % in 1 ns, the rail load current of every unit tail stepping with it |
| replica_swing | VDD less rep |
| vrfp_locked_low, vrfp_locked_high | lowest and highest VRFP while a current forced into rep moves the load's share of Iu, at which the OTA's gain from the replica error to VRFP is still half its value at the operating point |
| vrfp_margin_mv | distance of VRFP at the operating point from the nearer end of the locked range |

The replica node has a resistance close to the OTA input's reactance near the crossover, so a single series voltage reads the margin 6 to 21 degrees high there (DR-31). The bench writes both injections with `wrdata`, and the script combines them and reads the margin. A loop whose gain is under 0 dB at 1 kHz, that never falls through it, or whose phase at 1 kHz is more than 90 degrees from 0 has no margin, and the bench prints `phase_margin_deg_defined = 0`.

A locked range that reaches the end of the current sweep is at least that wide, and the bench prints a flag for each end it reached. The one-buffer load on the rails is the buffer's schematic, because a command bench receives only the cell under test.

`tests/test_bias_checks.py` checks the bench against second simulations at one point each. With 0.1 pF added on rep of the schematic at tt, the margin from the loop gain (47.7 degrees) and the margin of a two-pole loop whose step overshoots as the bench's step at the break does (47.3 degrees) agree within 5 degrees. A deck of its own with a sensing source in MST's drain measures the copy's current against IREF.

## Results

The bias rows are judged on the extracted cell at the unit that the sizing loop chose (11.3 uA) in every sign-off run. `signoff run signoff/mcml.toml` in the work tree of the commit that took the cascode off MCT gave these figures. The limits are 60 degrees or more, 1,000 ns and 200 ns or less, 0.27 to 0.33 V and a 50 mV margin.

| figure | tt | ss | ss_cold | ff | ff_hot | sf | sf_cold | fs | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| replica_swing (V) | 0.296 | 0.299 | 0.300 | 0.290 | 0.287 | 0.294 | 0.296 | 0.299 | 0.302 |
| phase_margin_deg | 86.2 | 89.3 | 80.2 | 83.7 | 90.5 | 89.1 | 80.5 | 89.5 | 80.8 |
| settle_power_up_ns | 407 | 805 | 567 | 333 | 433 | 621 | 461 | 601 | 471 |
| settle_step_ns | 95 | 195 | 97 | 51 | 127 | 163 | 81 | 181 | 89 |
| vrfp_locked_low (V) | 0.180 | 0.206 | 0.146 | 0.230 | 0.257 | 0.218 | 0.150 | 0.209 | 0.147 |
| vrfp_locked_high (V) | 0.775 | 0.712 | 0.571 | 0.852 | 0.908 | 0.772 | 0.638 | 0.715 | 0.566 |
| vrfp_margin_mv | 277 | 98 | 152 | 224 | 306 | 174 | 226 | 114 | 169 |

Before the cascode and the zero, the same bench read 58.7 to 83.3 degrees by a single series voltage, and the replica swing spanned 0.294 to 0.307 V, the copy error of the 0.52 um tail lifting it at ff. With the cascode the replica sits at IREF x Rsw less the OTA's offset and the copy's error, 12 mV at ff and 15 mV at ff_hot, so the swing at those corners now sits lowest. At the 1.08 V corners the copy still carries 0.954 (ss_cold) to 0.980 (fs_cold) of IREF on the schematic (`plan:test:bias_copy_slow_cold`), because VRFN (0.61 to 0.72 V) leaves the cascode's gate stack too little room under 1.08 V at this unit's tail: the PMOS mirror that feeds the stack is left under 0.1 V, so the stack carries less than Iu and holds the copy's drain under the diode's. At 5.66 uA, with the 0.30/0.26 um tail, the same deck gives 0.961 at ss_cold, 0.988 at ss and 1.022 at ff_hot.

The units that carry the two-level trees lie at 4.76 to 6.73 uA (DR-28), so the cell was also run at two of them on its schematic, with one buffer on the rails and with 4 pF more on each rail. The sizes are those of the review's search (tail 0.30/0.26 um, load 0.69/0.65 um, pair 1.08/0.26 um, the OTA tail at 0.30/0.39 um), the segments take the length that sets IREF at vref 0.302 V across the string of forty-eight, and every other device keeps its size at 11.3 uA. `python benches/mcml_bias_study.py --unit tests/cases/bias_5u66_unit.toml --sizing tests/cases/bias_5u66_sizing.toml` and the same with the 4u76 files, in the work tree of the commit that took the cascode off MCT, gave:

| 5.66 uA, segments of 1.915 um | tt | ss | ss_cold | ff | ff_hot | sf | sf_cold | fs | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| replica_swing (V) | 0.296 | 0.300 | 0.298 | 0.290 | 0.290 | 0.296 | 0.296 | 0.300 | 0.301 |
| phase_margin_deg, one buffer | 104.3 | 102.2 | 83.7 | 92.0 | 99.9 | 102.9 | 83.1 | 102.9 | 85.2 |
| phase_margin_deg, 4 pF | 86.5 | 89.1 | 77.6 | 84.2 | 90.7 | 89.0 | 77.8 | 89.7 | 79.1 |
| settle_power_up_ns | 528 | 748 | 672 | 422 | 554 | 548 | 518 | 606 | 558 |
| settle_step_ns | 89 | 178 | 93 | 51 | 122 | 150 | 79 | 174 | 89 |
| vrfp_margin_mv | 255 | 157 | 204 | 179 | 245 | 242 | 222 | 169 | 205 |

| 4.76 uA, segments of 2.33 um | tt | ss | ss_cold | ff | ff_hot | sf | sf_cold | fs | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| replica_swing (V) | 0.295 | 0.299 | 0.297 | 0.289 | 0.289 | 0.294 | 0.296 | 0.298 | 0.300 |
| phase_margin_deg, one buffer | 91.9 | 104.2 | 75.5 | 78.2 | 103.4 | 105.0 | 74.3 | 106.2 | 76.2 |
| phase_margin_deg, 4 pF | 83.2 | 87.8 | 70.3 | 78.7 | 90.2 | 87.7 | 70.3 | 88.7 | 72.2 |
| settle_power_up_ns | 572 | 746 | 710 | 456 | 576 | 686 | 542 | 604 | 584 |
| settle_step_ns | 85 | 168 | 91 | 45 | 110 | 142 | 75 | 164 | 87 |
| vrfp_margin_mv | 230 | 200 | 213 | 160 | 217 | 281 | 200 | 208 | 185 |

Every bias row holds at both units. The old cell at 5.66 uA, run by the same bench, had 31.2 degrees at ff, 50.8 at tt and 43.9 at ss_cold with one buffer, and its replica swing spanned 0.290 to 0.337 V. The schematic has no wiring on rep, and 0.1 pF there costs 50 degrees at 11.3 uA (`tests/test_bias_checks.py`), so the replica node is kept short in the layout; the extracted cell at 11.3 uA reads 2.4 degrees under its schematic at tt (86.2 against 88.6, the smaller of the two loads; the schematic from `python benches/mcml_bias_study.py --unit cells/unit.toml --sizing cells/mcml_bias/sizing.toml` in the same work tree).

The buffer's own rows run on the same bias. In the sign-off run of this landing its driven swing lies between 0.285 V (sf) and 0.302 V (fs_cold) at the eight corners of the swing row. Every DC row passes at the corners that the limits name, but for NM at ff_hot (0.1159 V against 0.12 V), where the replica sits lowest and the fast devices leak most at 125 C. The least NM that passes is 0.1208 V at sf. Most of the replica's shortfall at ff and ff_hot is the OTA's systematic offset, which follows VRFP less the gate voltage of the NMOS mirror (MNA, MNB). A longer mirror lifts that gate and cancels most of the offset, but it lifts the lowest VRFP that the OTA holds as well, so the mirror keeps its 1.04 um. The FO4 delay is 377 ps at tt against 72 ps and stands in the sign-off pending list.
