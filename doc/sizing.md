# Sizing study, part 1

This report is written by `make sizing` (sizing/study.py), which also writes cells/lna_cgcs/sizes.toml. Every figure and table below comes from that command, with the kit's models and one ngspice thread per run, each run in its own folder under build/sizing/runs.

## Design

The input device M1 is an sg13_lv_nmos of 100 fingers of 2 um at l 0.13 um (200 um) in an isolated p-well. The stack carries 0.8 mA. Both bodies are forward-biased by 0.3 V where the gates then stay 60 mV inside VDD and ground, and where they would not, the gate is held there and the body is driven until the device carries the current (M1 at ss, 0 C, 0.585 V; M2 at ss, 0 C, 0.585 V, fs, 0 C, 0.585 V). This is the corner-tracking body bias of the plan, and it is what lets one M1 width meet the gate budget and the input match at every crossing. The CS device M2 is a PMOS of 100 fingers of 2 um. The source choke Ls1 is 3.62 nH, which resonates M1's source node (211 fF at tt) at 5.73 GHz, the geometric centre of the band, and the midpoint is held so that M1 takes 0.65 of the headroom.

The CS device is a PMOS (`track_pmos`). Its stack holds every gate and body on the rails at 5 of 5 crossings, with a least S21 bound of 2.28 dB at ss, 85 C, 0.585 V. The best NMOS candidate (`track_nmos`) holds the rails at 1 of 5 crossings, with no S21 bound at tt, 27 C, 0.65 V, where a device cannot carry the current within its bias range. At tt, 27 C, 0.65 V its gates come to g1 0.472 V and g2 not reached against a top rail of 0.600 V.

These budgets of the chosen design do not close:

- The low-frequency S21 bound is 5.44 dB at tt, 27 C, 0.65 V, below the 7 dB row, before any loss in the band.
- The low-frequency S21 bound is 6.32 dB at fs, 0 C, 0.585 V, below the 7 dB row, before any loss in the band.
- The low-frequency S21 bound is 2.28 dB at ss, 85 C, 0.585 V, below the 7 dB row, before any loss in the band.

The S21 bound is a low-frequency figure, the CG gain window times the CS gain into Rd2, the 50 ohm load and ro2, times 2 Rin / (Rin + 50). It leaves out Cgs2, the interstage network and every loss in the band, so the S21 that part 2 reaches is lower. Gain, noise, the networks and the bias circuits are set in part 2.

## Body effect of sg13_lv_nmos

The threshold is extracted by linear extrapolation at the point of largest gm, with the drain at 50 mV and the gate swept from 0 to 1.2 V in 5 mV steps: the tangent at the largest gm crosses zero current at VGS = VTH + VDS / 2. The device is two fingers of M1's geometry in the per-finger form, source at 0 V, with the bulk swept from -0.6 V to +0.5 V in 0.1 V steps. Equation (1) of the reference paper on forward body biasing (section 2) is fitted by least squares with VTH0, gamma and abs(2 phiF) free and VSB = -VBS.

| corner | temp (C) | VTH0 (V) | gamma (V^0.5) | abs(2 phiF) (V) | largest residual (mV) | fit at 0.3 V (V) | kit vth at 0.3 V (V) | fit shift 0 to 0.3 V (mV) | kit shift 0 to 0.3 V (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.5343 | 0.2284 | 0.8219 | 0.09 | 0.4922 | 0.4153 | 42.1 | 36.2 |
| ss | 27 | 0.5890 | 0.2231 | 0.8685 | 0.07 | 0.5493 | 0.4661 | 39.7 | 34.6 |
| ff | 27 | 0.4692 | 0.2268 | 0.7824 | 0.09 | 0.4261 | 0.3608 | 43.1 | 36.6 |
| tt | 0 | 0.5530 | 0.2275 | 0.8546 | 0.07 | 0.5121 | 0.4257 | 40.9 | 35.7 |
| tt | 85 | 0.4936 | 0.2321 | 0.7500 | 0.13 | 0.4483 | 0.3892 | 45.3 | 37.6 |

The second method is the kit's own threshold, the vth output of the PSP model, read on the same device at VGS 0.45 V and VDS 50 mV, at 0 V and at 0.3 V forward bias. PSP's vth is defined otherwise than the extrapolated threshold and lies 59 to 86 mV below the fitted curve at 0.3 V, so the two are compared by their drop from 0 to 0.3 V forward bias, which is the figure that the design uses. The fitted drop is 15 to 21% larger than PSP's at the five corners, and a test holds it within 25% at tt, 27 C.

![threshold against bulk voltage](sizing/vth_vbs.png)

Figure 1. Made by `make sizing`, runs build/sizing/runs/threshold/*.

## Input device

The CG input presents Rin = (ro + ZL) / (1 + gmT ro) with gmT = gm + gmb. The body is taken as AC ground here. In the block it sits behind the 10 kOhm feed and is held only by the isolated well's junction to the ring, estimated at 400 fF for a 200 um M1 by scaling the 79 fF of prim_isonmos's 40 um with width, or 130 to 40 ohm across the band, so the gmb that reaches the input is less than this part counts. M1's source node also carries Cgs, Csb and Csd, and the S11 row is held over the whole band with that capacitance and Ls1 (with its Q = 10 resistance) in shunt. The largest Rin that keeps S11 at or below -8 dB from 3.1 to 10.6 GHz sets the window for the CG voltage gain ZL / Rin. Without the node's reactance that Rin would be 116.1 ohm.

The width is chosen by a scan over M1's finger count at the candidate's current and body bias, with the midpoint at 0.5 of the headroom and Ls1 resonating each width at tt. The widest window over all five crossings is taken among the widths that keep M1's gate and body on the rails, with an Rin that meets S11, at the most crossings. A wider M1 needs less gate voltage but loads the input, which narrows the window.

| fingers | width (um) | source node C at tt (fF) | Ls1 (nH) | crossings on the rails | least CG gain window |
|---|---|---|---|---|---|
| 40 | 80 | 91 | 8.44 | 3 of 5 | 0.00 |
| 60 | 120 | 133 | 5.81 | 4 of 5 | 4.49 |
| 80 | 160 | 173 | 4.45 | 4 of 5 | 4.42 |
| 100 | 200 | 213 | 3.62 | 5 of 5 | 4.01 |
| 120 | 240 | 252 | 3.06 | 5 of 5 | 3.22 |
| 140 | 280 | 291 | 2.65 | 5 of 5 | 2.05 |
| 160 | 320 | 329 | 2.34 | 5 of 5 | 0.28 |
| 180 | 360 | 367 | 2.10 | 1 of 5 | 0.00 |
| 200 | 400 | 405 | 1.90 | 0 of 5 | 0.00 |

![CG gain window against M1 width](sizing/m1_width.png)

Figure 2. M1 width scan of `track_pmos`. Made by `make sizing`, runs build/sizing/runs/devices/n*_sweep and n*_ac.

M1 of the chosen design at each crossing (`track_pmos`, `make sizing`, runs build/sizing/runs/devices/n100x*):

| crossing | vgs1 (V) | g1 (V) | forward bias (V) | b1 (V) | gm (mS) | gmb (mS) | gmT (mS) | ro (ohm) | source node C (fF) | Rin at ZL = 0 (ohm) | largest Rin for S11 (ohm) | CG gain window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 0.446 | 0.459 | 0.300 | 0.312 | 13.36 | 2.02 | 15.38 | 1105 | 211 | 61.4 | 89.6 | 5.67 |
| ss, 0 C, 0.585 V | 0.513 | 0.525 | 0.394 | 0.406 | 14.51 | 2.17 | 16.69 | 1154 | 222 | 57.0 | 85.9 | 6.82 |
| fs, 0 C, 0.585 V | 0.438 | 0.450 | 0.300 | 0.312 | 13.86 | 2.08 | 15.95 | 1070 | 212 | 59.2 | 89.4 | 6.10 |
| ss, 85 C, 0.585 V | 0.472 | 0.485 | 0.300 | 0.312 | 12.69 | 1.98 | 14.66 | 1063 | 217 | 64.1 | 87.6 | 4.45 |
| ff, 0 C, 0.715 V | 0.403 | 0.416 | 0.300 | 0.312 | 13.82 | 2.07 | 15.89 | 1190 | 210 | 59.8 | 90.1 | 6.70 |

## Budgets at the crossings

The stack drops I x (R_Ls1 + R_Ld1 + R_Ld2 + Rd2) in its passives, with each inductor's series resistance set for Q = 10 at 6.85 GHz and Rd2 of 50 ohm in the DC path. Ld1 and Ld2 keep their Table 1 values (8.78 and 1.23 nH) in this part. The rest of the supply is split between vds1 and vds2, and each candidate's split is chosen from 0.35 to 0.65 by the same ranking as the candidates: crossings on the rails first, then the least S21 bound. Gates must lie between 0.05 V and VDD less 0.05 V, bodies between the rails, and no body may carry more than 2 uA. An NMOS M2's body is fed from at most VDD. Values outside a budget are in bold.

| candidate | stack | current (mA) | M1 width (um) | Ls1 (nH) | split | crossings on the rails | least CG gain window | least S21 bound (dB) | largest body current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| `nmos_cs` | NMOS CS on an isolated body | 1.5 | 240 | 2.94 | 0.65 | 0 of 5 | 7.73 (ss, 85 C, 0.585 V) | 12.52 (ss, 85 C, 0.585 V) | 0.001 (ss, 85 C, 0.585 V) |
| `pmos_cs` | PMOS CS | 1.5 | 240 | 2.94 | 0.60 | 2 of 5 | 7.45 (ss, 85 C, 0.585 V) | 9.12 (ss, 85 C, 0.585 V) | 0.012 (ss, 85 C, 0.585 V) |
| `low_nmos` | 1 mA stack, wide M1 at 0.45 V forward bias, NMOS CS | 1 | 160 | 4.13 | 0.65 | 0 of 5 | 6.86 (ss, 85 C, 0.585 V) | 9.97 (ss, 85 C, 0.585 V) | 0.034 (ss, 85 C, 0.585 V) |
| `low_pmos` | 1 mA stack, wide M1 at 0.45 V forward bias, PMOS CS | 1 | 160 | 4.13 | 0.45 | 4 of 5 | 5.63 (ss, 85 C, 0.585 V) | 6.16 (ss, 85 C, 0.585 V) | 0.034 (ss, 85 C, 0.585 V) |
| `track_nmos` | 0.8 mA stack, body bias raised at M1's gate limit, NMOS CS | 0.8 | 200 | 3.62 | 0.35 | 1 of 5 | none (tt, 27 C, 0.65 V) | none (tt, 27 C, 0.65 V) | none (tt, 27 C, 0.65 V) |
| `track_pmos` | 0.8 mA stack, body bias raised at M1's gate limit, PMOS CS | 0.8 | 200 | 3.62 | 0.65 | 5 of 5 | 4.45 (ss, 85 C, 0.585 V) | 2.28 (ss, 85 C, 0.585 V) | 0.012 (ss, 85 C, 0.585 V) |

### `nmos_cs`: NMOS CS on an isolated body

`make sizing`, runs build/sizing/runs/devices/*.

| crossing | DC drops (mV) | vds1 (V) | vds2 (V) | s1 (V) | midpoint (V) | g1 (V) | g2 (V) | b1 (V) | b2 (V) | bodies on rails | M1 body current (uA) | M2 body current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 159 | 0.319 | 0.172 | 0.019 | 0.395 | 0.497 | **0.904** | 0.319 | 0.650 | yes | 0.0000 | 0.0000 |
| ss, 0 C, 0.585 V | 159 | 0.277 | 0.149 | 0.019 | 0.353 | **0.575** | **0.940** | 0.319 | 0.585 | yes | 0.0000 | 0.0000 |
| fs, 0 C, 0.585 V | 159 | 0.277 | 0.149 | 0.019 | 0.353 | 0.487 | **0.855** | 0.319 | 0.585 | yes | 0.0000 | 0.0000 |
| ss, 85 C, 0.585 V | 159 | 0.277 | 0.149 | 0.019 | 0.353 | 0.525 | **0.895** | 0.319 | 0.585 | yes | 0.0005 | 0.0001 |
| ff, 0 C, 0.715 V | 159 | 0.362 | 0.194 | 0.019 | 0.438 | 0.452 | **0.899** | 0.319 | 0.715 | yes | 0.0000 | 0.0000 |

| crossing | device | abs(vgs) (V) | gm (mS) | gmb (mS) | ro (ohm) | Cgs (fF) | Cgg (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | M1 | 0.478 | 22.34 | 3.43 | 632 | 210 | 371 | 9.6 |
| tt, 27 C, 0.65 V | M2 | 0.510 | 20.96 | 3.20 | 432 | 184 | 321 | 10.4 |
| ss, 0 C, 0.585 V | M1 | 0.556 | 23.94 | 3.36 | 634 | 215 | 372 | 10.2 |
| ss, 0 C, 0.585 V | M2 | 0.587 | 22.04 | 3.02 | 396 | 187 | 322 | 10.9 |
| fs, 0 C, 0.585 V | M1 | 0.468 | 23.13 | 3.53 | 609 | 218 | 381 | 9.7 |
| fs, 0 C, 0.585 V | M2 | 0.502 | 21.42 | 3.18 | 373 | 190 | 330 | 10.3 |
| ss, 85 C, 0.585 V | M1 | 0.506 | 21.16 | 3.33 | 596 | 203 | 360 | 9.4 |
| ss, 85 C, 0.585 V | M2 | 0.542 | 19.48 | 2.97 | 340 | 178 | 312 | 10.0 |
| ff, 0 C, 0.715 V | M1 | 0.433 | 23.08 | 3.51 | 684 | 216 | 381 | 9.7 |
| ff, 0 C, 0.715 V | M2 | 0.461 | 21.81 | 3.37 | 509 | 190 | 329 | 10.6 |

| crossing | Rin (ohm) | CG gain window | gm2 (mS) | CS load (ohm) | CS gain | S21 bound (dB) |
|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 78.3 | 9.22 | 20.96 | 23.6 | 0.495 | 14.92 |
| ss, 0 C, 0.585 V | 76.7 | 10.04 | 22.04 | 23.5 | 0.518 | 15.98 |
| fs, 0 C, 0.585 V | 78.0 | 9.42 | 21.42 | 23.4 | 0.502 | 15.21 |
| ss, 85 C, 0.585 V | 75.8 | 7.73 | 19.48 | 23.3 | 0.454 | 12.52 |
| ff, 0 C, 0.715 V | 78.8 | 10.51 | 21.81 | 23.8 | 0.520 | 16.50 |

### `pmos_cs`: PMOS CS

`make sizing`, runs build/sizing/runs/devices/*.

| crossing | DC drops (mV) | vds1 (V) | vds2 (V) | s1 (V) | midpoint (V) | g1 (V) | g2 (V) | b1 (V) | b2 (V) | bodies on rails | M1 body current (uA) | M2 body current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 159 | 0.295 | 0.196 | 0.019 | 0.371 | 0.499 | 0.128 | 0.319 | 0.350 | yes | 0.0000 | 0.0001 |
| ss, 0 C, 0.585 V | 159 | 0.256 | 0.170 | 0.019 | 0.332 | **0.576** | **-0.031** | 0.319 | 0.285 | yes | 0.0000 | 0.0000 |
| fs, 0 C, 0.585 V | 159 | 0.256 | 0.170 | 0.019 | 0.332 | 0.489 | **0.006** | 0.319 | 0.285 | yes | 0.0000 | 0.0000 |
| ss, 85 C, 0.585 V | 159 | 0.256 | 0.170 | 0.019 | 0.332 | 0.526 | **0.017** | 0.319 | 0.285 | yes | 0.0005 | 0.0116 |
| ff, 0 C, 0.715 V | 159 | 0.334 | 0.222 | 0.019 | 0.410 | 0.454 | 0.252 | 0.319 | 0.415 | yes | 0.0000 | 0.0000 |

| crossing | device | abs(vgs) (V) | gm (mS) | gmb (mS) | ro (ohm) | Cgs (fF) | Cgg (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | M1 | 0.480 | 22.35 | 3.45 | 611 | 211 | 372 | 9.6 |
| tt, 27 C, 0.65 V | M2 | 0.522 | 15.58 | 3.16 | 474 | 171 | 286 | 8.7 |
| ss, 0 C, 0.585 V | M1 | 0.557 | 23.93 | 3.37 | 612 | 216 | 373 | 10.2 |
| ss, 0 C, 0.585 V | M2 | 0.616 | 15.64 | 2.89 | 360 | 171 | 285 | 8.7 |
| fs, 0 C, 0.585 V | M1 | 0.470 | 23.13 | 3.54 | 587 | 218 | 382 | 9.6 |
| fs, 0 C, 0.585 V | M2 | 0.579 | 15.72 | 3.00 | 366 | 172 | 288 | 8.7 |
| ss, 85 C, 0.585 V | M1 | 0.507 | 21.15 | 3.35 | 572 | 203 | 361 | 9.3 |
| ss, 85 C, 0.585 V | M2 | 0.568 | 13.65 | 2.82 | 346 | 165 | 280 | 7.8 |
| ff, 0 C, 0.715 V | M1 | 0.435 | 23.10 | 3.53 | 661 | 217 | 382 | 9.6 |
| ff, 0 C, 0.715 V | M2 | 0.463 | 16.87 | 3.49 | 585 | 175 | 292 | 9.2 |

| crossing | Rin (ohm) | CG gain window | gm2 (mS) | CS load (ohm) | CS gain | S21 bound (dB) |
|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 78.1 | 8.94 | 15.58 | 23.7 | 0.370 | 12.12 |
| ss, 0 C, 0.585 V | 76.6 | 9.73 | 15.64 | 23.4 | 0.366 | 12.67 |
| fs, 0 C, 0.585 V | 77.9 | 9.12 | 15.72 | 23.4 | 0.368 | 12.23 |
| ss, 85 C, 0.585 V | 75.7 | 7.45 | 13.65 | 23.3 | 0.318 | 9.12 |
| ff, 0 C, 0.715 V | 78.7 | 10.21 | 16.87 | 24.0 | 0.404 | 14.06 |

### `low_nmos`: 1 mA stack, wide M1 at 0.45 V forward bias, NMOS CS

`make sizing`, runs build/sizing/runs/devices/*.

| crossing | DC drops (mV) | vds1 (V) | vds2 (V) | s1 (V) | midpoint (V) | g1 (V) | g2 (V) | b1 (V) | b2 (V) | bodies on rails | M1 body current (uA) | M2 body current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 111 | 0.350 | 0.189 | 0.018 | 0.406 | 0.469 | **0.888** | 0.468 | 0.650 | yes | 0.0003 | 0.0000 |
| ss, 0 C, 0.585 V | 111 | 0.308 | 0.166 | 0.018 | 0.364 | **0.549** | **0.925** | 0.468 | 0.585 | yes | 0.0000 | 0.0000 |
| fs, 0 C, 0.585 V | 111 | 0.308 | 0.166 | 0.018 | 0.364 | 0.460 | **0.839** | 0.468 | 0.585 | yes | 0.0000 | 0.0000 |
| ss, 85 C, 0.585 V | 111 | 0.308 | 0.166 | 0.018 | 0.364 | 0.495 | **0.876** | 0.468 | 0.585 | yes | 0.0342 | 0.0001 |
| ff, 0 C, 0.715 V | 111 | 0.393 | 0.211 | 0.018 | 0.449 | 0.425 | **0.884** | 0.468 | 0.715 | yes | 0.0000 | 0.0000 |

| crossing | device | abs(vgs) (V) | gm (mS) | gmb (mS) | ro (ohm) | Cgs (fF) | Cgg (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | M1 | 0.451 | 14.91 | 2.67 | 1072 | 139 | 246 | 9.6 |
| tt, 27 C, 0.65 V | M2 | 0.482 | 15.77 | 2.38 | 668 | 175 | 311 | 8.1 |
| ss, 0 C, 0.585 V | M1 | 0.531 | 16.03 | 2.55 | 1055 | 142 | 247 | 10.3 |
| ss, 0 C, 0.585 V | M2 | 0.561 | 16.88 | 2.28 | 656 | 180 | 312 | 8.6 |
| fs, 0 C, 0.585 V | M1 | 0.442 | 15.45 | 2.73 | 1030 | 144 | 253 | 9.7 |
| fs, 0 C, 0.585 V | M2 | 0.475 | 16.26 | 2.37 | 619 | 182 | 320 | 8.1 |
| ss, 85 C, 0.585 V | M1 | 0.478 | 14.07 | 2.61 | 1025 | 134 | 239 | 9.4 |
| ss, 85 C, 0.585 V | M2 | 0.513 | 14.84 | 2.24 | 578 | 169 | 302 | 7.8 |
| ff, 0 C, 0.715 V | M1 | 0.407 | 15.43 | 2.75 | 1155 | 143 | 253 | 9.7 |
| ff, 0 C, 0.715 V | M2 | 0.435 | 16.34 | 2.49 | 747 | 181 | 320 | 8.1 |

| crossing | Rin (ohm) | CG gain window | gm2 (mS) | CS load (ohm) | CS gain | S21 bound (dB) |
|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 95.1 | 8.57 | 15.77 | 24.1 | 0.380 | 12.61 |
| ss, 0 C, 0.585 V | 94.6 | 9.45 | 16.88 | 24.1 | 0.406 | 14.02 |
| fs, 0 C, 0.585 V | 95.8 | 8.97 | 16.26 | 24.0 | 0.391 | 13.27 |
| ss, 85 C, 0.585 V | 91.2 | 6.86 | 14.84 | 24.0 | 0.356 | 9.97 |
| ff, 0 C, 0.715 V | 96.3 | 10.00 | 16.34 | 24.2 | 0.395 | 14.33 |

### `low_pmos`: 1 mA stack, wide M1 at 0.45 V forward bias, PMOS CS

`make sizing`, runs build/sizing/runs/devices/*.

| crossing | DC drops (mV) | vds1 (V) | vds2 (V) | s1 (V) | midpoint (V) | g1 (V) | g2 (V) | b1 (V) | b2 (V) | bodies on rails | M1 body current (uA) | M2 body current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 111 | 0.243 | 0.296 | 0.018 | 0.299 | 0.476 | 0.173 | 0.468 | 0.350 | yes | 0.0003 | 0.0001 |
| ss, 0 C, 0.585 V | 111 | 0.213 | 0.261 | 0.018 | 0.269 | **0.555** | **0.013** | 0.468 | 0.285 | yes | 0.0000 | 0.0000 |
| fs, 0 C, 0.585 V | 111 | 0.213 | 0.261 | 0.018 | 0.269 | 0.466 | 0.051 | 0.468 | 0.285 | yes | 0.0000 | 0.0000 |
| ss, 85 C, 0.585 V | 111 | 0.213 | 0.261 | 0.018 | 0.269 | 0.503 | 0.067 | 0.468 | 0.285 | yes | 0.0343 | 0.0111 |
| ff, 0 C, 0.715 V | 111 | 0.272 | 0.332 | 0.018 | 0.328 | 0.432 | 0.293 | 0.468 | 0.415 | yes | 0.0000 | 0.0000 |

| crossing | device | abs(vgs) (V) | gm (mS) | gmb (mS) | ro (ohm) | Cgs (fF) | Cgg (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | M1 | 0.458 | 14.89 | 2.73 | 901 | 141 | 250 | 9.5 |
| tt, 27 C, 0.65 V | M2 | 0.477 | 12.65 | 2.51 | 1156 | 163 | 274 | 7.4 |
| ss, 0 C, 0.585 V | M1 | 0.537 | 15.96 | 2.58 | 883 | 144 | 250 | 10.2 |
| ss, 0 C, 0.585 V | M2 | 0.572 | 13.14 | 2.37 | 974 | 163 | 273 | 7.7 |
| fs, 0 C, 0.585 V | M1 | 0.448 | 15.39 | 2.77 | 853 | 146 | 257 | 9.6 |
| fs, 0 C, 0.585 V | M2 | 0.534 | 13.12 | 2.45 | 992 | 164 | 275 | 7.6 |
| ss, 85 C, 0.585 V | M1 | 0.485 | 13.98 | 2.65 | 824 | 136 | 242 | 9.2 |
| ss, 85 C, 0.585 V | M2 | 0.518 | 11.46 | 2.31 | 1088 | 158 | 266 | 6.9 |
| ff, 0 C, 0.715 V | M1 | 0.414 | 15.43 | 2.81 | 980 | 146 | 257 | 9.6 |
| ff, 0 C, 0.715 V | M2 | 0.422 | 13.38 | 2.72 | 1216 | 167 | 281 | 7.6 |

| crossing | Rin (ohm) | CG gain window | gm2 (mS) | CS load (ohm) | CS gain | S21 bound (dB) |
|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 94.7 | 7.36 | 12.65 | 24.5 | 0.310 | 9.49 |
| ss, 0 C, 0.585 V | 94.2 | 8.00 | 13.14 | 24.4 | 0.320 | 10.50 |
| fs, 0 C, 0.585 V | 95.4 | 7.56 | 13.12 | 24.4 | 0.320 | 10.03 |
| ss, 85 C, 0.585 V | 90.8 | 5.63 | 11.46 | 24.4 | 0.280 | 6.16 |
| ff, 0 C, 0.715 V | 95.9 | 8.66 | 13.38 | 24.5 | 0.328 | 11.43 |

### `track_nmos`: 0.8 mA stack, body bias raised at M1's gate limit, NMOS CS

`make sizing`, runs build/sizing/runs/devices/*.

| crossing | DC drops (mV) | vds1 (V) | vds2 (V) | s1 (V) | midpoint (V) | g1 (V) | g2 (V) | b1 (V) | b2 (V) | bodies on rails | M1 body current (uA) | M2 body current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 87 | 0.197 | 0.366 | 0.012 | 0.240 | **0.472** | **not reached** | 0.312 | none | **no** | 0.0000 | none |
| ss, 0 C, 0.585 V | 87 | 0.174 | 0.324 | 0.012 | 0.217 | **0.525** | **not reached** | 0.469 | none | **no** | 0.0000 | none |
| fs, 0 C, 0.585 V | 87 | 0.174 | 0.324 | 0.012 | 0.217 | **0.462** | **not reached** | 0.312 | none | **no** | 0.0000 | none |
| ss, 85 C, 0.585 V | 87 | 0.174 | 0.324 | 0.012 | 0.217 | **0.497** | **not reached** | 0.312 | none | **no** | 0.0004 | none |
| ff, 0 C, 0.715 V | 87 | 0.220 | 0.408 | 0.012 | 0.263 | 0.428 | 0.655 | 0.312 | 0.634 | yes | 0.0000 | 0.0000 |

| crossing | device | abs(vgs) (V) | gm (mS) | gmb (mS) | ro (ohm) | Cgs (fF) | Cgg (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | M1 | 0.459 | 13.38 | 2.12 | 842 | 170 | 306 | 7.0 |
| tt, 27 C, 0.65 V | M2 | none | none | none | none | none | none | none |
| ss, 0 C, 0.585 V | M1 | 0.513 | 14.44 | 2.37 | 896 | 174 | 307 | 7.5 |
| ss, 0 C, 0.585 V | M2 | none | none | none | none | none | none | none |
| fs, 0 C, 0.585 V | M1 | 0.449 | 13.84 | 2.16 | 802 | 176 | 315 | 7.0 |
| fs, 0 C, 0.585 V | M2 | none | none | none | none | none | none | none |
| ss, 85 C, 0.585 V | M1 | 0.485 | 12.61 | 2.05 | 760 | 164 | 297 | 6.8 |
| ss, 85 C, 0.585 V | M2 | none | none | none | none | none | none | none |
| ff, 0 C, 0.715 V | M1 | 0.416 | 13.86 | 2.17 | 921 | 176 | 315 | 7.0 |
| ff, 0 C, 0.715 V | M2 | 0.392 | 13.83 | 2.23 | 1242 | 170 | 308 | 7.2 |

| crossing | Rin (ohm) | CG gain window | gm2 (mS) | CS load (ohm) | CS gain | S21 bound (dB) |
|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | none | none | none | 0.0 | 0.000 | none |
| ss, 0 C, 0.585 V | none | none | none | 0.0 | 0.000 | none |
| fs, 0 C, 0.585 V | none | none | none | 0.0 | 0.000 | none |
| ss, 85 C, 0.585 V | none | none | none | 0.0 | 0.000 | none |
| ff, 0 C, 0.715 V | 89.0 | 5.42 | 13.83 | 24.5 | 0.339 | 7.42 |

### `track_pmos`: 0.8 mA stack, body bias raised at M1's gate limit, PMOS CS

`make sizing`, runs build/sizing/runs/devices/*.

| crossing | DC drops (mV) | vds1 (V) | vds2 (V) | s1 (V) | midpoint (V) | g1 (V) | g2 (V) | b1 (V) | b2 (V) | bodies on rails | M1 body current (uA) | M2 body current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 87 | 0.366 | 0.197 | 0.012 | 0.409 | 0.459 | 0.182 | 0.312 | 0.350 | yes | 0.0000 | 0.0001 |
| ss, 0 C, 0.585 V | 87 | 0.324 | 0.174 | 0.012 | 0.367 | 0.525 | 0.060 | 0.406 | 0.093 | yes | 0.0000 | 0.0003 |
| fs, 0 C, 0.585 V | 87 | 0.324 | 0.174 | 0.012 | 0.367 | 0.450 | 0.060 | 0.312 | 0.282 | yes | 0.0000 | 0.0000 |
| ss, 85 C, 0.585 V | 87 | 0.324 | 0.174 | 0.012 | 0.367 | 0.485 | 0.078 | 0.312 | 0.285 | yes | 0.0004 | 0.0116 |
| ff, 0 C, 0.715 V | 87 | 0.408 | 0.220 | 0.012 | 0.451 | 0.416 | 0.302 | 0.312 | 0.415 | yes | 0.0000 | 0.0000 |

| crossing | device | abs(vgs) (V) | gm (mS) | gmb (mS) | ro (ohm) | Cgs (fF) | Cgg (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | M1 | 0.446 | 13.36 | 2.02 | 1105 | 165 | 299 | 7.1 |
| tt, 27 C, 0.65 V | M2 | 0.468 | 10.54 | 2.12 | 989 | 162 | 276 | 6.1 |
| ss, 0 C, 0.585 V | M1 | 0.513 | 14.51 | 2.17 | 1154 | 169 | 301 | 7.7 |
| ss, 0 C, 0.585 V | M2 | 0.525 | 10.97 | 2.36 | 855 | 161 | 274 | 6.4 |
| fs, 0 C, 0.585 V | M1 | 0.438 | 13.86 | 2.08 | 1070 | 171 | 308 | 7.2 |
| fs, 0 C, 0.585 V | M2 | 0.525 | 10.91 | 2.07 | 816 | 163 | 277 | 6.3 |
| ss, 85 C, 0.585 V | M1 | 0.472 | 12.69 | 1.98 | 1063 | 159 | 290 | 7.0 |
| ss, 85 C, 0.585 V | M2 | 0.507 | 9.45 | 1.94 | 814 | 156 | 268 | 5.6 |
| ff, 0 C, 0.715 V | M1 | 0.403 | 13.82 | 2.07 | 1190 | 170 | 307 | 7.2 |
| ff, 0 C, 0.715 V | M2 | 0.413 | 11.19 | 2.30 | 1120 | 165 | 282 | 6.3 |

| crossing | Rin (ohm) | CG gain window | gm2 (mS) | CS load (ohm) | CS gain | S21 bound (dB) |
|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 89.6 | 5.67 | 10.54 | 24.4 | 0.257 | 5.44 |
| ss, 0 C, 0.585 V | 85.9 | 6.82 | 10.97 | 24.3 | 0.267 | 7.23 |
| fs, 0 C, 0.585 V | 89.4 | 6.10 | 10.91 | 24.3 | 0.265 | 6.32 |
| ss, 85 C, 0.585 V | 87.6 | 4.45 | 9.45 | 24.3 | 0.229 | 2.28 |
| ff, 0 C, 0.715 V | 90.1 | 6.70 | 11.19 | 24.5 | 0.274 | 7.44 |
