# mcml_bias, the replica bias cell

mcml_bias makes the two bias rails of every MCML cell on its rows. VRFN sets the tail current of each unit tail, and VRFP sets the resistance of each PMOS load, so that every cell swings the same 0.3 V whatever the corner. It is drawn from `cells/mcml_bias/mcml_bias.stick` in the 5.04 um template, 219 sites (105.1 um) wide, and abuts the other cells with all four rails.

| port | direction | use |
|---|---|---|
| IREF | input | reference current, Iu, into the diode |
| VRFN | output (Metal3 rail) | unit tail gate voltage |
| VRFP | output (Metal3 rail) | load gate voltage |
| VDD, VSS | supply | |

## Circuit

The unit diode MD (the unit tail, 0.30/0.52 um in one finger) carries IREF, and its gate is VRFN. IREF enters through RF, one rppd segment, so that the IREF pin and the VRFN rail are separate nets. Two branches copy the unit tail on VRFN, each with a pair device (1.86/0.26 um, the buffer's pair) whose gate is at VDD, as in a cell whose input is fully switched.

- The replica branch ends in one unit load MRL (0.95/0.52 um) on VRFP. Its drain, rep, is the replica of a cell's low output.
- The swing branch ends in the swing resistor Rsw, twenty rppd segments of 0.5/2.355 um in series from VDD. Twenty segments leave room for the unit currents near 10 uA, where each segment of ten would be longer than the resistor row. Its drain, swref, sits Iu x Rsw below VDD.

An OTA drives VRFP until rep equals swref, so the unit load drops exactly Iu x Rsw at Iu. The OTA is a current-mirror OTA. An NMOS pair (MA, MB, 0.8/1.04 um) on a tail copy of about 2/3 Iu (MOT, the unit tail's W at 1.5 times its L) works into PMOS diodes (MPA, MPB), and the output stage is two common-source devices, MPB2 mirroring one side and MNB mirroring the other through MPA2 and MNA. Its only high-impedance node is VRFP, which reaches 0.15 to 0.28 V at its low end and stays locked up to at least 0.54 V.

The NMOS pair runs at the rep level, only 0.3 V under VDD. Its drains therefore sit VSG of the PMOS diodes below VDD, which leaves the pair in saturation only when the diodes are wide (5.2/0.39 um in eight fingers) and the pair is long (1.04 um). The diodes were 6.92/0.52 um at first. At the same W/L the shorter devices carry less gate capacitance on the mirror nodes, whose pole set the phase margin at ff. A narrow diode put the pair in its linear region at ff_hot and gave a 35 mV offset.

VRFP is the dominant pole. A MOS capacitor of 115 um2 of gate sets it with the smallest rail load, and a larger load only moves it lower. The bench's two unity-gain frequencies on the extracted cell at tt, 26.5 MHz with one buffer and 7.7 MHz with 4 pF more, put it at about 1.6 pF. The capacitor is NMOS with its gate at VDD and PMOS with its gate on VRFP (MCN1, MCN2, MCP, all 6 um long), so it holds VRFP to VDD, as the loads' gates are. The replica node rep is the second pole, so its wiring is kept short.

At power-up the capacitor lifts VRFP with VDD, which turns the loads off. The start-up device MSU, a PMOS with its gate on rep, its source on VRFP and its drain on VRFN, then conducts, because rep falls with the loads off, and pulls VRFP down until the loop takes over. In lock rep sits 0.4 to 0.6 V above VRFP and MSU is off.

## IREF

IREF is specified as a reference voltage across an rppd resistor of the swing resistor's geometry: vref = 0.302 V across twenty rppd segments of 0.5/2.355 um in series, copied into the IREF pin. The swing is then Iu x Rsw = vref x Rsw / Rref, a ratio of matched resistors, and does not follow the sheet resistance, which moves by 10 % between the kit's resistor corners. vref is the corner parameter `vref` of the sign-off limits, and every bench and the logic fixture model IREF this way. It was set so that the buffer's driven swing is 0.301 V at tt at the loop's unit.

## Bench

`benches/mcml_bias_bench.py` is the bias bench. It runs with one buffer on the rails and with 4 pF more on each rail, and it edits the netlist it is given (the extracted one under signoff) to bring rep, swref and the OTA's input on rep out as ports.

| figure | definition |
|---|---|
| phase_margin_deg | phase of the loop gain where it crosses 0 dB, the loop broken between rep and the OTA input that rep drives, the smaller of the two loads |
| settle_power_up_ns | last time that VRFP lies more than 1 % of its final value away from it, VDD ramped from 0 in 100 ns, the larger of the two loads |
| settle_step_ns | the same after IREF steps by 10 % in 1 ns, the rail load current of every unit tail stepping with it |
| replica_swing | VDD less rep |
| vrfp_locked_low, vrfp_locked_high | lowest and highest VRFP while a current forced into rep moves the load's share of Iu, at which the OTA's gain from the replica error to VRFP is still half its value at the operating point |
| vrfp_margin_mv | distance of VRFP at the operating point from the nearer end of the locked range |

A locked range that reaches the end of the current sweep is at least that wide, and the bench prints a flag for each end it reached. The one-buffer load on the rails is the buffer's schematic, because a command bench receives only the cell under test.

## Results

`signoff run signoff/mcml.toml` on the extracted cell at the unit chosen by the sizing loop (11.3 uA) gave these figures. The limits are 60 degrees or more, 1,000 ns and 200 ns or less, 0.27 to 0.33 V and a 50 mV margin.

| figure | tt | ss | ss_cold | ff | ff_hot | sf | sf_cold | fs | fs_cold |
|---|---|---|---|---|---|---|---|---|---|
| replica_swing (V) | 0.302 | 0.298 | 0.295 | 0.307 | 0.305 | 0.296 | 0.294 | 0.305 | 0.303 |
| phase_margin_deg | 70.5 | 81.3 | 62.9 | 58.7 | 83.3 | 80.0 | 61.9 | 80.5 | 61.3 |
| settle_power_up_ns | 411 | 799 | 589 | 331 | 447 | 611 | 479 | 591 | 469 |
| settle_step_ns | 93 | 193 | 99 | 51 | 123 | 161 | 83 | 177 | 89 |
| vrfp_locked_low (V) | 0.187 | 0.211 | 0.151 | 0.241 | 0.275 | 0.218 | 0.154 | 0.217 | 0.154 |
| vrfp_locked_high (V) | 0.775 | 0.712 | 0.551 | 0.840 | 0.910 | 0.772 | 0.621 | 0.717 | 0.551 |
| vrfp_margin_mv | 272 | 99 | 142 | 216 | 301 | 181 | 217 | 114 | 158 |

The buffer's own rows run on the same bias. Its driven swing lies between 0.287 V (sf) and 0.307 V (ff), and every DC row passes at the eight DC corners. The phase margin misses 60 degrees at ff by 1.3 degrees, and the FO4 delay is 381 ps at tt against 72 ps. Both stand in the sign-off pending list with these values.
