# Starting sizing of the unit branch and mcml_buf_x1

The unit branch runs at Iu = 19.03 uA with a 1.08/0.52 um tail, 1.73/0.39 um PMOS loads and a 0.82/0.26 um input pair. This sizing meets the swing, the VRFP floor, the steering ratio at tt and the tail headroom. It does not reach the gain target (Av is about 1.0 against 1.4), and the note explains why this topology cannot reach it under the template limits. The sizing loop replaces these numbers later.

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| MT tail | 1.08 | 0.52 | 2 |
| M1, M2 pair | 0.82 | 0.26 | 1 |
| MP1, MP2 load | 1.73 | 0.39 | 2 |

## Device constants

All constants come from `benches/start_point/devices.sp` (tt, 25 C), which runs one DC sweep per device. To run it, copy `benches/start_point` and `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` into a scratch folder, set `PDK=ihp-sg13g2`, and run `ngspice -b devices.sp` there.

| Sweep | Bias | Figure |
|---|---|---|
| Tail 1.08/0.52, VGS swept | VDS = 0.5 V | VGS = 0.530 V, gm/Id = 7.60 /V, ro = 161 kOhm at Iu |
| Pair 0.82/0.26, VG swept | VS = 0.5 V, VD = 1.1 V | VG = 1.039 V, gm/Id = 10.87 /V, ro = 192 kOhm at Iu/2 |
| Pair, same sweep | | VG = 1.112 V at Iu, Id = 0.113 uA at VG - 0.3 V |
| Load reference 1.0/0.39, VG swept | VS = 1.2 V, VSD = 0.3 V | Id = 11.13 uA, dId/dVSG = 64.4 uS at VSG = 0.69 V |

## Hand calculation

**Unit current.** With a linear load r = dV/Iu, the gain is Av = gm (Iu/2) r / Id = (gm/Id) dV/2. Gain therefore depends on gm/Id, which falls as the current density rises, and the load needs more VSG at a higher current. Both favour the lower grid point, so we take Iu = 0.5 uA x 2^(21/4) = 19.03 uA.

**Tail and VRFN.** We draw the tail at the widest template width, 1.08 um, for the lowest overdrive and the best matching. The sweep gives VRFN = VGS(Iu) = 0.530 V and Vdsat = 2/(gm/Id) = 2/7.60 = 0.263 V. At balance the tail node sits at VCM - VGS(pair, Iu/2) = 1.05 - (1.039 - 0.5) = 0.511 V. At 1.08 V supply it drops by 0.12 V to 0.391 V, which is 0.13 V above Vdsat before the temperature shift of the pair threshold. L = 0.65 um would raise Vdsat by sqrt(0.65/0.52) to 0.294 V and give up a quarter of that margin, so we keep L = 0.52 um. The tail output resistance is 161 kOhm for the later CMRR row.

**Load and VRFP.** The ON load must carry Iu at VSD = dV = 0.3 V. In triode, Id = beta VSD (VSG - Vt - VSD/2), so the reference sweep at VSG = 0.69 V gives

- beta(ref) = 64.4 uS / 0.3 V = 214.6 uA/V^2 for W/L = 1.0/0.39,
- VSG - Vt - 0.15 = 11.13 uA / 64.4 uS = 0.173 V, so Vov = 0.323 V and Vt = 0.367 V.

We aim for VRFP = 0.51 V, which keeps 10 mV over the preferred 0.50 V. Carrying Iu at the same VSG needs beta = 19.03 uA / (0.3 x 0.173) = 366.9 uA/V^2, so W = 1.0 x 366.9 / 214.6 = 1.71 um. We round up to the grid point 1.73 um, where beta = 371.3 uA/V^2, Vov = 0.15 + 19.03 / (371.3 x 0.3) = 0.321 V and VRFP = 1.2 - (0.367 + 0.321) = 0.512 V. Gain depends on the load only through Vov (see below), so L is free. At fixed beta, W scales with L, so 0.26 um would need about 1.15 um. We take 0.39 um to stay away from threshold roll-off and to get about twice the gate area for load matching, at the cost of a wider drain.

**Pair and gain.** The widest single finger at the shortest grid length gives the lowest inversion level and the highest gm/Id. At balance each load carries Iu/2 and sits at V = Vov - sqrt(Vov^2 - Iu/beta) = 0.321 - sqrt(0.1029 - 0.0513) = 0.094 V, so the output common mode is 1.106 V. The load's small-signal resistance is r = 1 / (beta (Vov - V)) = 1 / (371.3 uA/V^2 x 0.227 V) = 11.85 kOhm. With gm = 10.87 x 9.515 uA = 103.4 uS:

Av = gm (r || ro) = 103.4 uS x (11.85 k || 192 k) = 103.4 uS x 11.16 kOhm = 1.15

This is short of 1.4, and no load on the template grid closes the gap. Even an ideal linear 15.76 kOhm resistor (dV/Iu) gives only 103.4 uS x 14.57 kOhm = 1.51. For the triode load, r Iu = (0.3 Vov - 0.045) / sqrt(Vov^2 - 0.3 Vov + 0.045). Reaching r = 14.6 kOhm (Av = 1.4) needs Vov = 0.51 V, that is VSG = 0.88 V and VRFP = 0.32 V, well under the 0.45 V floor. Keeping the load at VRFP = 0.51 V instead needs gm/Id = 13.2 /V at 9.5 uA, which a 0.82 um single finger does not reach. A longer pair only lowers gm/Id.

**Steering ratio (VSR).** With the inputs fully switched, the ON device carries Iu at VG = 1.112 V and the OFF device sits 0.3 V lower, where the sweep gives 0.113 uA. Then VSR = 19.03 / (19.03 + 0.113) = 0.994.

## Check against ngspice

`benches/start_point/buffer_dc.sp` holds three copies of the buffer, one switched each way and one balanced at VCM = VDD - 0.15 V with a differential AC source. VRFN and VRFP are ideal sources. The deck solves VRFN for Iu in the balanced copy and VRFP for 0.3 V swing, then prints the figures. `benches/start_point/buffer_ss.sp` repeats the solve at ss, 1.08 V, -40 C and 125 C. Both run from the same scratch copy as above, with `ngspice -b buffer_dc.sp` and `ngspice -b buffer_ss.sp`.

| Figure | Target | Hand | buffer_dc.sp, tt 1.2 V 25 C |
|---|---|---|---|
| Swing Y and Y_N (V) | 0.27 to 0.33 | 0.300 | 0.300 and 0.300 (the solve target) |
| VOH / VOL (V) | | 1.200 / 0.900 | 1.199 / 0.899 |
| Av at balance | >= 1.4 | 1.15 | 1.02 |
| VSR | >= 0.975 | 0.994 | 0.990 |
| VRFN (V) | | 0.530 | 0.530 |
| VRFP (V) | >= 0.45, 0.50 preferred | 0.512 | 0.504 |
| Load r at balance (kOhm) | | 11.85 | 10.37 |
| Output common mode at balance (V) | | 1.106 | 1.120 |
| Tail VDS / Vdsat at balance (V) | | 0.511 / 0.263 | 0.510 / 0.229 |

| buffer_ss.sp, ss 1.08 V | -40 C | 125 C |
|---|---|---|
| VRFP (V) | 0.334 | 0.351 |
| VRFN (V) | 0.611 | 0.591 |
| Av | 1.05 | 0.96 |
| VSR | 0.998 | 0.958 |
| Tail VDS / Vdsat at balance (V) | 0.327 / 0.202 | 0.386 / 0.298 |

The hand calculation overestimates the load resistance by 14 percent because the square law ignores the moderate-inversion rounding of the PMOS curve. With the simulated 10.37 kOhm, the hand formula gives 103.4 uS x 9.84 kOhm = 1.02, the simulated gain.

## Open items

- Av is 1.02 at tt against a target of 1.4. Under the template limits, the gain target and the VRFP floor cannot both be met with this topology. The sizing loop should settle which one gives way, or whether the pair finger limit can be relaxed.
- VSR is 0.958 at ss, 1.08 V, 125 C, below 0.975. It meets the target at tt and at ss -40 C.
- VRFP at the ss corners is 0.33 to 0.35 V. About 0.12 V of that drop comes from the lower supply. Whether the replica OTA reaches this level at 1.08 V is open.
- The tail stays in saturation at both ss temperatures, with 88 mV of margin at 125 C.
