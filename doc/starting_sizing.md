# Starting sizing of the unit branch and mcml_buf_x1

The unit branch runs at Iu = 19.03 uA with a 1.08/0.52 um tail, 1.73/0.52 um PMOS loads and a 1.99/0.26 um input pair drawn in two fingers. The first version of this sizing had a single 0.82 um pair finger and reached only Av = 1.02. With two fingers the buffer reaches Av = 1.43 at tt and meets the 1.4 target. The price is VRFP, which sits at 0.461 V. That is above the 0.45 V floor but below the preferred 0.50 V. The sizing loop replaces these numbers later.

| Device | W (um) | L (um) | Fingers |
|---|---|---|---|
| MT tail | 1.08 | 0.52 | 2 |
| M1, M2 pair | 1.99 | 0.26 | 2 |
| MP1, MP2 load | 1.73 | 0.52 | 2 |

W is the total width of one device.

## Device constants

All constants come from `benches/start_point/devices.sp` (tt, 25 C), which runs one DC sweep per device. To run it, copy `benches/start_point` and `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` into a scratch folder, set `PDK=ihp-sg13g2`, and run `ngspice -b devices.sp` there.

| Sweep | Bias | Figure |
|---|---|---|
| Tail 1.08/0.52, VGS swept | VDS = 0.5 V | VGS = 0.530 V, gm/Id = 7.60 /V, ro = 161 kOhm at Iu |
| Pair 1.99/0.26 in 2 fingers, VG swept | VS = 0.5 V, VD = 1.1 V | VG = 0.967 V, gm/Id = 14.68 /V, ro = 133 kOhm at Iu/2 |
| Pair, same sweep | | VG = 1.020 V at Iu, Id = 0.017 uA at VG - 0.3 V |
| Load reference 1.0/0.52, VG swept | VS = 1.2 V, VSD = 0.3 V | Id = 10.99 uA, dId/dVSG = 54.9 uS at VSG = 0.725 V |

## Hand calculation

**Unit current.** With a linear load r = dV/Iu, the gain is Av = (gm/Id) dV/2. Gain therefore depends on gm/Id, which falls as the current density rises. We keep Iu = 0.5 uA x 2^(21/4) = 19.03 uA, since neither neighbouring grid point serves clearly better (see the option table below).

**Pair.** The widest grid width in two fingers, 1.99 um at the shortest length, gives the lowest inversion level. At Iu/2 it reaches gm/Id = 14.68 /V, against 10.87 /V for the old 0.82 um finger, so gm = 14.68 x 9.515 uA = 139.7 uS. A longer pair only lowers gm/Id.

**Tail and VRFN.** The tail is unchanged, with VRFN = 0.530 V and Vdsat = 2/7.60 = 0.263 V. The wider pair needs less VGS, so the tail node at balance rises to VCM - (0.967 - 0.5) = 0.583 V, and to 0.463 V at 1.08 V supply. This leaves 0.20 V over Vdsat, against 0.13 V before.

**Load and VRFP.** For the triode load, r Iu = (0.3 Vov - 0.045) / sqrt(Vov^2 - 0.3 Vov + 0.045), which rises with the load overdrive. Gain therefore asks for the lowest VRFP we accept. We aim for VRFP = 0.475 V, which keeps 25 mV over the 0.45 V floor for the gap between the square law and the model. The reference sweep at VSG = 0.725 V gives

- beta(ref) = 54.9 uS / 0.3 V = 182.9 uA/V^2 for W/L = 1.0/0.52,
- VSG - Vt - 0.15 = 10.99 uA / 54.9 uS = 0.200 V, so Vov = 0.350 V and Vt = 0.375 V.

Carrying Iu at this VSG needs beta = 19.03 uA / (0.3 x 0.200) = 316.5 uA/V^2, that is W/L = 3.33. We fill the 0.865 um PMOS band with two fingers, W = 1.73 um, for the largest gate area and the best load matching, and L = 0.52 um follows. At 1.73/0.52, Vov = 0.351 V and VRFP = 0.475 V.

**Gain.** At balance each load sits at V = Vov - sqrt(Vov^2 - Iu/beta) = 0.351 - 0.250 = 0.100 V, so the output common mode is 1.100 V. The load resistance is r = 1 / (beta x 0.250 V) = 12.62 kOhm. The ngspice check of the first sizing showed that the square law overstates this resistance by 14 percent, because it ignores the moderate-inversion rounding of the PMOS curve. We therefore take r = 11.07 kOhm.

Av = gm (r || ro) = 139.7 uS x (11.07 k || 133 k) = 139.7 uS x 10.22 kOhm = 1.43

**Steering ratio (VSR).** The ON device carries Iu at VG = 1.020 V, and 0.3 V lower the sweep gives 0.017 uA, so VSR = 19.03 / (19.03 + 0.017) = 0.999. The old pair needed 1.112 V and leaked 0.113 uA. The wider pair runs at a lower overdrive, which puts the OFF device deeper into weak inversion.

## Check against ngspice

`benches/start_point/buffer_dc.sp` holds three copies of the buffer, one switched each way and one balanced at VCM = VDD - 0.15 V with a differential AC source. VRFN and VRFP are ideal sources. The deck solves VRFN for Iu in the balanced copy and VRFP for 0.3 V swing, then prints the figures. `benches/start_point/buffer_ss.sp` repeats the solve at ss, 1.08 V, -40 C and 125 C. Both run from the same scratch copy as above, with `ngspice -b buffer_dc.sp` and `ngspice -b buffer_ss.sp`.

| Figure | Target | Hand | buffer_dc.sp, tt 1.2 V 25 C |
|---|---|---|---|
| Swing Y and Y_N (V) | 0.27 to 0.33 | 0.300 | 0.300 and 0.300 (the solve target) |
| VOH / VOL (V) | | 1.200 / 0.900 | 1.200 / 0.900 |
| Av at balance | >= 1.4 | 1.43 | 1.43 |
| VSR | >= 0.975 | 0.999 | 0.998 |
| VRFN (V) | | 0.530 | 0.527 |
| VRFP (V) | >= 0.45, 0.50 preferred | 0.475 | 0.461 |
| Load r at balance (kOhm) | | 12.62, or 11.07 corrected | 11.15 |
| Output common mode at balance (V) | | 1.100 | 1.113 |
| Tail VDS / Vdsat at balance (V) | | 0.583 / 0.263 | 0.572 / 0.228 |

| buffer_ss.sp, ss 1.08 V | -40 C | 125 C |
|---|---|---|
| VRFP (V) | 0.301 | 0.286 |
| VRFN (V) | 0.608 | 0.587 |
| Av | 1.53 | 1.29 |
| VSR | 1.000 | 0.990 |
| Tail VDS / Vdsat at balance (V) | 0.383 / 0.200 | 0.462 / 0.295 |

The square law overstates the load resistance by 13 percent this time, so the correction carries over. VRFP lands 14 mV under the hand figure and 11 mV over the floor. At ss, 1.08 V, 125 C, VSR rises from 0.958 with the old pair to 0.990 and now meets 0.975, for the weak-inversion reason above. The tail margin at that corner grows from 88 mV to 167 mV.

We ran `buffer_dc.sp` with the load or Iu changed in `buffer_cell.sp` to place the chosen point among its neighbours. The pair is 1.99/0.26 um in every row.

| Iu (uA) | Load W/L (um) | VRFP (V) | Av |
|---|---|---|---|
| 19.03 | 1.73/0.39 | 0.502 | 1.317 |
| 19.03 | 1.60/0.455 | 0.467 | 1.405 |
| 19.03 | 1.34/0.39 | 0.456 | 1.416 |
| 19.03 | 1.73/0.52 | 0.461 | 1.427 |
| 19.03 | 1.665/0.52 | 0.453 | 1.443 |
| 16.00 | 1.73/0.52 | 0.495 | 1.414 |
| 22.63 | 1.73/0.52 | 0.422 | 1.436 |

Along the load grid, Av gains about 0.026 for every 10 mV that VRFP gives up. No load within 1.73 um meets both Av >= 1.4 and the preferred 0.50 V at 19.03 uA. At 0.502 V the best gain is 1.32, 6 percent short. At 16.0 uA the chosen load gives 34 mV more VRFP at Av = 1.414, but with 16 percent less current and almost no gain margin. At 22.63 uA VRFP falls under the floor.

## Bias at the nine corners

Until mcml_bias drives the sign-off fixture, every corner of the sign-off limits carries the ideal VRFN and VRFP that the start point needs there. `benches/start_point/solve_corners.py` writes the solve of `buffer_ss.sp` for each corner of `signoff/mcml.limits.toml`, runs it with one ngspice thread in `build/start_point/CORNER/`, and prints the table below. The swing is the solve target, with ideal inputs at VDD and VDD - 0.3 V.

| corner | VRFN (V) | VRFP (V) | swing (V) | VSR | Av |
|---|---|---|---|---|---|
| tt | 0.527 | 0.461 | 0.300 | 0.998 | 1.427 |
| ss | 0.587 | 0.286 | 0.300 | 0.990 | 1.290 |
| ss_cold | 0.608 | 0.301 | 0.300 | 1.000 | 1.529 |
| ff | 0.472 | 0.647 | 0.300 | 1.000 | 1.504 |
| ff_hot | 0.445 | 0.649 | 0.300 | 0.988 | 1.263 |
| sf | 0.553 | 0.376 | 0.300 | 0.989 | 1.268 |
| sf_cold | 0.575 | 0.378 | 0.300 | 1.000 | 1.510 |
| fs | 0.486 | 0.316 | 0.300 | 0.988 | 1.291 |
| fs_cold | 0.511 | 0.326 | 0.300 | 1.000 | 1.522 |

Av misses 1.4 at the three hot corners at 1.08 V (ss, sf, fs) and at ff_hot, where the gain falls with the mobility. Av is not judged at ff_hot, so its 1.263 there is only reported.

## Open items

- VRFP at tt is 0.461 V, 11 mV over the floor and 39 mV under the preferred 0.50 V. Inside the template limits the preferred VRFP and the gain target exclude each other.
- VRFP at the ss corners is 0.29 to 0.30 V, 0.03 to 0.07 V lower than with the old sizing. Whether the replica OTA reaches this level at 1.08 V is open.
- Av at ss, sf and fs, 1.08 V, 125 C is 1.27 to 1.29, under the 1.4 that holds at tt.
- The pair is 2.4 times wider than before, which adds to the input load that each stage presents to the one driving it. The delay bench should confirm the stage delay with it.
