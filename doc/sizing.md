# Sizing study

This report is written by `make sizing` (sizing/study.py), which also writes cells/lna_cgcs/sizes.toml and the study's schematic sizing/lna_cgcs_study.spice. Every figure and table below comes from that command, with the kit's models and one ngspice thread per run, each run in its own folder under build/sizing/runs. The device study chooses the devices and their bias from the budgets at the worst crossings. The stage and network study then sets the stages, the networks, the transistor bias and the noise budget, and its result table holds the block's binding rows at every crossing. `make sizing-check` re-simulates the design of cells/lna_cgcs/sizes.toml at the crossings of the result table and fails unless its result, bias and stability tables come out exactly as below.

## Devices and budgets

### Design

The input device M1 is an sg13_lv_nmos of 100 fingers of 2 um at l 0.13 um (200 um) in an isolated p-well. The stack carries 0.8 mA. Both bodies are forward-biased by 0.3 V where the gates then stay 60 mV inside VDD and ground, and where they would not, the gate is held there and the body is driven until the device carries the current (M1 at ss, 0 C, 0.585 V; M2 at ss, 0 C, 0.585 V, fs, 0 C, 0.585 V). This is the corner-tracking body bias of the plan, and it is what lets one M1 width meet the gate budget and the input match at every crossing. The CS device M2 is a PMOS of 100 fingers of 2 um. The source choke Ls1 is 3.62 nH, which resonates M1's source node (211 fF at tt) at 5.73 GHz, the geometric centre of the band, and the midpoint is held so that M1 takes 0.65 of the headroom.

The CS device is a PMOS (`track_pmos`). Its stack holds every gate and body on the rails at 5 of 5 crossings, with a least S21 bound of 2.28 dB at ss, 85 C, 0.585 V. The best NMOS candidate (`track_nmos`) holds the rails at 1 of 5 crossings, with no S21 bound at tt, 27 C, 0.65 V, where a device cannot carry the current within its bias range. At tt, 27 C, 0.65 V its gates come to g1 0.472 V and g2 not reached against a top rail of 0.600 V.

These budgets of the chosen design do not close:

- The low-frequency S21 bound is 5.44 dB at tt, 27 C, 0.65 V, below the 7 dB row, before any loss in the band.
- The low-frequency S21 bound is 6.32 dB at fs, 0 C, 0.585 V, below the 7 dB row, before any loss in the band.
- The low-frequency S21 bound is 2.28 dB at ss, 85 C, 0.585 V, below the 7 dB row, before any loss in the band.

The S21 bound is a low-frequency figure, the CG gain window times the CS gain into Rd2, the 50 ohm load and ro2, times 2 Rin / (Rin + 50). It leaves out Cgs2, the interstage network and every loss in the band, so the S21 that the stage and network study reaches is lower. Gain, noise, the networks and the bias circuits are set there.

### Body effect of sg13_lv_nmos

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

### Input device

The CG input presents Rin = (ro + ZL) / (1 + gmT ro) with gmT = gm + gmb. The body is taken as AC ground here. In the block it sits behind the 10 kOhm feed and is held only by the isolated well's junction to the ring, estimated at 400 fF for a 200 um M1 by scaling the 79 fF of prim_isonmos's 40 um with width, or 130 to 40 ohm across the band, so the gmb that reaches the input is less than this section counts. M1's source node also carries Cgs, Csb and Csd, and the S11 row is held over the whole band with that capacitance and Ls1 (with its Q = 10 resistance) in shunt. The largest Rin that keeps S11 at or below -8 dB from 3.1 to 10.6 GHz sets the window for the CG voltage gain ZL / Rin. Without the node's reactance that Rin would be 116.1 ohm.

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

### Budgets at the crossings

The stack drops I x (R_Ls1 + R_Ld1 + R_Ld2 + Rd2) in its passives, with each inductor's series resistance set for Q = 10 at 6.85 GHz and Rd2 of 50 ohm in the DC path. Ld1 and Ld2 keep their Table 1 values (8.78 and 1.23 nH) in this section. The rest of the supply is split between vds1 and vds2, and each candidate's split is chosen from 0.35 to 0.65 by the same ranking as the candidates: crossings on the rails first, then the least S21 bound. Gates must lie between 0.05 V and VDD less 0.05 V, bodies between the rails, and no body may carry more than 2 uA. An NMOS M2's body is fed from at most VDD. Values outside a budget are in bold.

| candidate | stack | current (mA) | M1 width (um) | Ls1 (nH) | split | crossings on the rails | least CG gain window | least S21 bound (dB) | largest body current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| `nmos_cs` | NMOS CS on an isolated body | 1.5 | 240 | 2.94 | 0.65 | 0 of 5 | 7.73 (ss, 85 C, 0.585 V) | 12.52 (ss, 85 C, 0.585 V) | 0.001 (ss, 85 C, 0.585 V) |
| `pmos_cs` | PMOS CS | 1.5 | 240 | 2.94 | 0.60 | 2 of 5 | 7.45 (ss, 85 C, 0.585 V) | 9.12 (ss, 85 C, 0.585 V) | 0.012 (ss, 85 C, 0.585 V) |
| `low_nmos` | 1 mA stack, wide M1 at 0.45 V forward bias, NMOS CS | 1 | 160 | 4.13 | 0.65 | 0 of 5 | 6.86 (ss, 85 C, 0.585 V) | 9.97 (ss, 85 C, 0.585 V) | 0.034 (ss, 85 C, 0.585 V) |
| `low_pmos` | 1 mA stack, wide M1 at 0.45 V forward bias, PMOS CS | 1 | 160 | 4.13 | 0.45 | 4 of 5 | 5.63 (ss, 85 C, 0.585 V) | 6.16 (ss, 85 C, 0.585 V) | 0.034 (ss, 85 C, 0.585 V) |
| `track_nmos` | 0.8 mA stack, body bias raised at M1's gate limit, NMOS CS | 0.8 | 200 | 3.62 | 0.35 | 1 of 5 | none (tt, 27 C, 0.65 V) | none (tt, 27 C, 0.65 V) | none (tt, 27 C, 0.65 V) |
| `track_pmos` | 0.8 mA stack, body bias raised at M1's gate limit, PMOS CS | 0.8 | 200 | 3.62 | 0.65 | 5 of 5 | 4.45 (ss, 85 C, 0.585 V) | 2.28 (ss, 85 C, 0.585 V) | 0.012 (ss, 85 C, 0.585 V) |

#### `nmos_cs`: NMOS CS on an isolated body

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

#### `pmos_cs`: PMOS CS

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

#### `low_nmos`: 1 mA stack, wide M1 at 0.45 V forward bias, NMOS CS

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

#### `low_pmos`: 1 mA stack, wide M1 at 0.45 V forward bias, PMOS CS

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

#### `track_nmos`: 0.8 mA stack, body bias raised at M1's gate limit, NMOS CS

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

#### `track_pmos`: 0.8 mA stack, body bias raised at M1's gate limit, PMOS CS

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

## Stages, networks, bias and noise

This section closes the block at schematic level with the devices of the section above: the CG input M1 in its isolated p-well, the PMOS CS device M2, and the corner-tracking body bias. Every inductor port takes models/inductor.spice, every MIM is a bank of cap_rfcmim units with its substrate pin, and every figure below comes from the per-finger netlist with the transistor bias of the study's schematic (sizing/lna_cgcs_study.spice), fed from a PMOS mirror on vdd. The source resistor is held at 290 K by its instance temperature and the load resistor is noiseless.

### Chosen design

| element | value |
|---|---|
| stack current | 1.00 mA |
| M1 | 100 fingers of 2 um, l 0.13 um, isolated sg13_lv_nmos |
| M2 | 100 fingers of 2 um, l 0.13 um, sg13_lv_pmos |
| Ls1 | 4.28 nH |
| Ld1 | 4.51 nH |
| Lg2 | 2.30 nH |
| Ld2 | 6.36 nH |
| Rd2 | 63.0 ohm, in the DC path |
| Cin, C1, Cy, Cc, Cout | 5.00, 5.00, 8.00, 3.81, 3.45 pF |
| Rc1, in series with C1 | 13.1 ohm |
| output L-match | Cp 0.101 pF, Lo 0.79 nH |

### Result table

S21 and S11 are the least and greatest in band (3.1 to 10.6 GHz), NF the greatest and least in band, mu the least from 0.1 to 20 GHz over gate-loop inductances of 0, 0.25 and 0.5 nH in series with C1's return, and the body current the larger of M1's and M2's. The supply current is read at each crossing's own supply, which is above 0.65 V at the fast crossings. Values outside the specification are in bold. Runs are under build/.

| crossing | S21 min (dB) | S11 max (dB) | NF max (dB) | NF min (dB) | supply (mA) | mu min | body current (uA) | rail faults | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | **-2.43** | -11.16 | **8.29** | 5.60 | 1.048 | 1.04 | 0.0001 (M2) | none | sizing/runs/lna/circuit/noise/tt_27_650mv_circuit_lg0p |
| ss, 0 C, 0.585 V | **-2.47** | -10.90 | **7.73** | 5.12 | 1.024 | 1.02 | 0.0021 (M2) | none | sizing/runs/lna/circuit/noise/ss_0_585mv_circuit_lg0p |
| fs, 0 C, 0.585 V | **-2.64** | -11.50 | **7.94** | 5.27 | 1.032 | 1.04 | 0.0001 (M2) | none | sizing/runs/lna/circuit/noise/fs_0_585mv_circuit_lg0p |
| ss, 85 C, 0.585 V | **-3.18** | -10.36 | **9.50** | 6.42 | 1.035 | 1.04 | 0.0235 (M2) | none | sizing/runs/lna/circuit/noise/ss_85_585mv_circuit_lg0p |
| ff, 0 C, 0.715 V | **-2.11** | -11.84 | **7.58** | 5.16 | 1.069 | 1.02 | 0.0000 (M2) | none | sizing/runs/lna/circuit/noise/ff_0_715mv_circuit_lg0p |
| ff, 85 C, 0.715 V | **-2.64** | -10.80 | **9.16** | 6.29 | 1.089 | 1.04 | 0.0147 (M2) | none | sizing/runs/lna/circuit/noise/ff_85_715mv_circuit_lg0p |
| fs, 85 C, 0.715 V | **-2.67** | -10.65 | **9.20** | 6.31 | 1.071 | 1.04 | 0.0128 (M2) | none | sizing/runs/lna/circuit/noise/fs_85_715mv_circuit_lg0p |

![S21 and NF of the chosen design](sizing/lna_band.png)

Figure 3. Made by `make sizing`, runs build/sizing/runs/lna/circuit/noise.

- The s21 row is not met at 7 of 7 crossings; the worst is -3.18 at ss, 85 C, 0.585 V.
- The nf row is not met at 7 of 7 crossings; the worst is 9.50 at ss, 85 C, 0.585 V.

### Network search

The networks named by the plan are searched by differential evolution (SciPy, seed 20261224, 20 generations of 4 per searched value, 1260 designs, 0 failed runs, 0 runs left out where the chosen devices cannot carry the current) over Ls1, Ld1, Lg2, Ld2, Rd2, Cc, Cout, Crd, Lo, Cp and a damping resistor Rc1 in series with C1, with the stack current (0.8, 1, 1.2 mA), M2's finger count (100, 150, 200), the output L-match and Rd2's place as choices. Cin, C1 and Cy are held at 5, 5 and 8 pF. Each design is run at tt, 27 C, 0.65 V and ss, 85 C, 0.585 V, where the device study found the least gain, with the gates and bodies set by ideal loops behind chokes at the corner-tracking values of the device runs, and M1 and M2 merged into instances of ten fingers to cut the run time tenfold. The cost is the least S21 less three times the excess of S11 over -8 dB, of NF over 6 dB and of mu below 1 (in band, with 0 and with 0.5 nH of gate-loop inductance), with 10 dB for each gate or body that the device runs put outside the rails at any of the five crossings. Each search's design of least cost is then run with the per-finger netlist and the transistor bias at the seven crossings of the result table, and the same cost over those runs, with mu over the whole gate-loop sweep, picks the chosen design. Every figure of it in this report comes from those runs.

| output network | current, M2 fingers | S21 min tt (dB) | S21 min ss 85 C (dB) | S11 max (dB) | NF max (dB) | cost |
|---|---|---|---|---|---|---|
| shunt-peaked CS load, Rd2 in the DC path | 1.0 mA, 100 | -2.97 | -3.68 | -10.07 | 9.14 | 19.29 |
| shunt-peaked CS load, Rd2 out of the DC path | 1.0 mA, 100 | -4.15 | -4.96 | -10.03 | 9.80 | 24.15 |
| output L-match, Rd2 in the DC path | 1.0 mA, 100 | -5.47 | -5.95 | -10.32 | 9.18 | 21.83 |
| output L-match, Rd2 out of the DC path | 1.0 mA, 150 | -7.19 | -7.88 | -9.36 | 11.48 | 37.08 |

Figures of the merged-finger search runs, `make sizing`, runs build/sizing/runs/lna/search/network/*. A second search with the same set-up starts from the network search's design and minimises the largest NF instead (seed 20261225, 15 generations, 960 designs, 0 failed runs, least cost 9.12), to find the noise floor of the topology.

On the per-finger runs the cost is 63.13 for the network search's design and 55.40 for the noise-first search's design, so the chosen design is the noise-first search's (runs build/sizing/runs/lna/circuit/noise).

### Attempts on the rows that are not met

Each attempt below is run with the per-finger netlist and the transistor bias at the seven crossings of the result table (`make sizing`, runs build/sizing/runs/lna/circuit/ATTEMPT). The worst figure and where it falls are given.

| attempt | what was changed | S21 min (dB) | S11 max (dB) | NF max (dB) |
|---|---|---|---|---|
| ported | Table 1 inductances and the device study's devices at 0.8 mA | -7.53 (ss, 85 C, 0.585 V) | -6.85 (ss, 85 C, 0.585 V) | 11.40 (ss, 85 C, 0.585 V) |
| network | network search over four output networks, stack current and CS width | -4.39 (ss, 85 C, 0.585 V) | -9.59 (ss, 85 C, 0.585 V) | 9.52 (ss, 85 C, 0.585 V) |
| noise | noise-first search from the network design, the largest NF over tt and ss, 85 C as the cost | -3.18 (ss, 85 C, 0.585 V) | -10.36 (ss, 85 C, 0.585 V) | 9.50 (ss, 85 C, 0.585 V) |
| current | the chosen design at 1.10 mA, the largest current whose transistor bias holds at every crossing | -2.75 (ss, 85 C, 0.585 V) | -10.77 (ss, 85 C, 0.585 V) | 9.22 (ss, 85 C, 0.585 V) |

The fourth attempt raises the stack current of the chosen design from 1.00 mA in steps of 0.1 mA to 2.0 mA, with the transistor bias and its corner-tracking body generators, and keeps the largest current at which every gate and body stays on its rails, M1 carries its target within 5% and no body takes more than 2 uA at all 7 crossings (runs build/sizing/runs/lna/current):

| stack current (mA) | crossings where the bias holds |
|---|---|
| 1.00 | 7 of 7 |
| 1.10 | 7 of 7 |
| 1.20 | 6 of 7 |
| 1.30 | 6 of 7 |
| 1.40 | 6 of 7 |
| 1.50 | 4 of 7 |
| 1.60 | 4 of 7 |
| 1.70 | 4 of 7 |
| 1.80 | 4 of 7 |
| 1.90 | 4 of 7 |
| 2.00 | 4 of 7 |

S21. At ss, 85 C, 0.585 V the least S21 is -3.18 dB at 6.20 GHz. The CS stage gives a voltage gain of 0.49, 0.71, 0.95 at 3.1, 6.85 and 10.6 GHz, and the CG stage with the interstage 3.67, 1.23, 0.97. S21 of 7 dB needs their product near 2.2 across the band with the input matched. The PMOS M2 carries the stack current at an fT near 6 GHz (the device study gives 5.6 to 6.4 GHz at 0.8 mA), so its gm over its gate capacitance cannot hold the CS gain across the band, and the CG stage cannot lift its gain far above the window that the S11 row leaves (the device study, 4.5 to 6.8 at low frequency) once M1's drain and M2's gate capacitance load d1. The best of the 4 attempts reaches -2.75 dB at its worst crossing.

NF. At ss, 85 C, 0.585 V the largest NF is 9.50 dB at 6.85 GHz, where M2 takes 59%, M1 takes 14%, source takes 11% of the output noise. The noise of M2 and of the load is referred to the input through the gain of the CG stage and the interstage, 1.23 at 6.85 GHz, so NF follows S21. The design of the noise-first search, whose cost is the largest NF, reaches 9.50 dB at its worst crossing with the per-finger netlist and the transistor bias, against 9.12 dB in its merged-finger search runs. The fourth attempt, at 1.10 mA, reaches 9.22 dB.

### Gain ceiling at the supply

The bound below is set by the devices alone, at ss, 85 C, 0.585 V, where every attempt has its least S21. Each device of the chosen design is driven at the largest gate-source voltage that the rails allow (0.585 V less 50 mV) and at the drain-source voltage of the chosen design's run there. Its forward body bias is swept from zero in 5 mV steps, and the largest bias at which the whole array still draws at most 2 uA of body current is taken (runs build/sizing/runs/ceiling). fT is read from h21 at 1 GHz.

| device | fingers | abs(vgs) (V) | abs(vds) (V) | forward bias (V) | body current (uA) | drain current (mA) | gm (mS) | Cgg (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| M1 | 100 | 0.535 | 0.291 | 0.570 | 1.99 | 3.30 | 34.2 | 316 | 17.3 |
| M2 | 100 | 0.535 | 0.169 | 0.560 | 1.82 | 1.93 | 15.8 | 283 | 8.9 |

Both figures are upper bounds for the stack: M1's source sits above ground by the drop of Ls1, and at this drive M1 alone would carry 3.30 mA and M2 1.93 mA. M2's fT of 8.9 GHz gives the CS stage a current gain of 0.84 at 10.6 GHz. With the input matched, the CG stage passing all of the input current into M2's gate capacitance and all of M2's drain current delivered to the 50 ohm load, S21 is fT / f, -1.52 dB at 10.6 GHz, before any resonant gain of the interstage. Resonant gain at the top of the band is bought with a narrower band or a higher Q than the inductor model's 10, and M1's fT of 17.3 GHz leaves the CG stage no current gain to add. The s21 row (7 dB) and with it the nf row, whose largest share is M2's noise referred through this gain, are therefore out of reach in this topology at this supply. Neither limit changes, and both stay open with the best figure of the attempts above.

### Gain budget

The voltage gain of each stage at 3.1, 6.85 and 10.6 GHz: input is v(s1) over half the source voltage, CG is v(d1) / v(s1), interstage v(g2) / v(d1), CS v(d2) / v(g2) and output v(rfout) / v(d2). Equation (5) of the reference paper on forward body biasing (section 3.1) gives v(d2) / v(s1) from the device values at bias of the device study's runs (gmT1, ro1, gm2, Cgs2), with Lg2 as its series element and the 50 ohm load as Rout. It leaves out the drain capacitance of M1, Ld1 and Cc, so it is the gain of the interstage at its series resonance and not a bound on the band.

| crossing | GHz | input | CG | interstage | CS | output | CG to CS drain | equation (5) | S21 (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 3.10 | 1.11 | 3.04 | 1.26 | 0.55 | 0.89 | 2.09 | 2.99 | 6.31 |
| tt, 27 C, 0.65 V | 6.85 | 1.00 | 0.73 | 1.72 | 0.79 | 0.80 | 0.99 | 1.54 | -2.03 |
| tt, 27 C, 0.65 V | 10.60 | 1.15 | 2.53 | 0.37 | 1.06 | 0.67 | 0.99 | 1.02 | -2.43 |
| ss, 0 C, 0.585 V | 3.10 | 1.08 | 3.25 | 1.25 | 0.55 | 0.89 | 2.25 | 3.39 | 6.76 |
| ss, 0 C, 0.585 V | 6.85 | 0.97 | 0.77 | 1.76 | 0.79 | 0.80 | 1.08 | 1.75 | -1.60 |
| ss, 0 C, 0.585 V | 10.60 | 1.13 | 2.56 | 0.38 | 1.03 | 0.67 | 1.00 | 1.16 | -2.47 |
| ss, 85 C, 0.585 V | 3.10 | 1.14 | 2.96 | 1.24 | 0.49 | 0.89 | 1.78 | 2.63 | 5.13 |
| ss, 85 C, 0.585 V | 6.85 | 1.03 | 0.63 | 1.96 | 0.71 | 0.80 | 0.87 | 1.35 | -2.97 |
| ss, 85 C, 0.585 V | 10.60 | 1.16 | 2.43 | 0.40 | 0.95 | 0.67 | 0.92 | 0.89 | -2.91 |

### Noise budget

Share (%) of the output noise of each contributor at 3.1, 6.85 and 10.6 GHz, from ngspice's per-device noise with the source at 290 K. The inductor losses are the series resistances of the Q = 10 model, the gate feeds are RG1 and RG2, the body feeds Rb1 and Rb2, and the bias is every device of the bias block.

| crossing | contributor | 3.1 GHz | 6.85 GHz | 10.6 GHz |
|---|---|---|---|---|
| tt, 27 C, 0.65 V | M2 | 11.3 | 54.3 | 28.9 |
| tt, 27 C, 0.65 V | M1 | 24.7 | 14.9 | 25.4 |
| tt, 27 C, 0.65 V | source | 25.3 | 14.8 | 17.0 |
| tt, 27 C, 0.65 V | Ld1 loss | 18.3 | 2.0 | 1.1 |
| tt, 27 C, 0.65 V | Rc1 | 7.6 | 5.6 | 11.3 |
| tt, 27 C, 0.65 V | Lg2 loss | 4.4 | 1.1 | 8.1 |
| tt, 27 C, 0.65 V | Ls1 loss | 3.6 | 0.4 | 0.2 |
| tt, 27 C, 0.65 V | MIM substrate and plate loss | 2.3 | 1.8 | 3.0 |
| tt, 27 C, 0.65 V | Lo loss | 0.3 | 1.2 | 2.8 |
| tt, 27 C, 0.65 V | Rd2 | 1.1 | 2.3 | 0.5 |
| tt, 27 C, 0.65 V | bias | 0.7 | 0.3 | 1.1 |
| tt, 27 C, 0.65 V | Ld2 loss | 0.5 | 1.0 | 0.3 |
| tt, 27 C, 0.65 V | noise figure (dB) | 5.97 | 8.29 | 7.68 |
| ss, 85 C, 0.585 V | M2 | 14.4 | 59.0 | 31.1 |
| ss, 85 C, 0.585 V | M1 | 25.2 | 14.0 | 25.7 |
| ss, 85 C, 0.585 V | source | 20.6 | 11.2 | 13.9 |
| ss, 85 C, 0.585 V | Ld1 loss | 18.9 | 2.0 | 1.2 |
| ss, 85 C, 0.585 V | Rc1 | 7.2 | 5.0 | 10.9 |
| ss, 85 C, 0.585 V | Lg2 loss | 4.6 | 1.0 | 8.6 |
| ss, 85 C, 0.585 V | Ls1 loss | 3.5 | 0.4 | 0.2 |
| ss, 85 C, 0.585 V | Lo loss | 0.3 | 1.4 | 3.1 |
| ss, 85 C, 0.585 V | MIM substrate and plate loss | 2.3 | 1.8 | 3.1 |
| ss, 85 C, 0.585 V | Rd2 | 1.5 | 2.6 | 0.6 |
| ss, 85 C, 0.585 V | Ld2 loss | 0.7 | 1.2 | 0.3 |
| ss, 85 C, 0.585 V | bias | 0.7 | 0.3 | 1.1 |
| ss, 85 C, 0.585 V | noise figure (dB) | 6.85 | 9.50 | 8.57 |

The noise figure is cross-checked at ss, 85 C, 0.585 V by a second deck whose source resistor is noiseless, F = 1 + (output noise) / (4 k 290 K 50 ohm |G|^2): the two differ by at most 0.000 dB over the band (runs sizing/runs/lna/circuit/noise/ss_85_585mv_circuit_lg0p and build/sizing/runs/lna/noise_check).

### Bias

M1's current is set by a replica of one finger of M1 at 1/100 of its current, with an rppd source resistor of 1843 ohm (100 times the DC resistance of Ls1) and its own 10 kOhm body feed from vb1. An amplifier holds the replica's drain at M1's drain voltage (d1, sensed through 1 MOhm and 2 pF) and drives g1 through RG1. A second amplifier holds the midpoint at 0.5800 of vdd from an rhigh divider and drives g2 through RG2. The body generators put a replica of each device at its gate hold, and where that replica cannot carry its share of the reference, a one-sided drive of at most 1 uA raises the forward bias above a divider floor of 0.3 V at 0.65 V. The drive limit is the clamp: a body never takes more than 1 uA at any temperature. The amplifiers run in weak inversion with their pairs in p-wells on vb1 and their loads in n-wells on vb2, so that their thresholds follow the corner. ibias comes from a PMOS mirror on vdd in every bench.

| crossing | M1 (mA) | error (%) | g1 (V) | g2 (V) | mid (V) | mid target (V) | mid error (mV) | b1 (V) | b2 (V) | M1 body (nA) | M2 well (nA) | pnpMPA collector (nA) | NPN at beta 10 (nA) | supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 0.9893 | -1.1 | 0.481 | 0.164 | 0.375 | 0.377 | -1.8 | 0.312 | 0.350 | 0.00282 | 0.0946 | 0.00275 | 0.0282 | 1.048 |
| ss, 0 C, 0.585 V | 0.9640 | -3.6 | 0.522 | 0.058 | 0.330 | 0.339 | -9.7 | 0.544 | 0.036 | 0.413 | 2.08 | 0.582 | 4.13 | 1.024 |
| fs, 0 C, 0.585 V | 0.9741 | -2.6 | 0.475 | 0.069 | 0.333 | 0.339 | -6.3 | 0.281 | 0.155 | 0.0015 | 0.0913 | 0.00405 | 0.015 | 1.032 |
| ss, 85 C, 0.585 V | 0.9759 | -2.4 | 0.511 | 0.069 | 0.328 | 0.339 | **-11.4** | 0.281 | 0.239 | 0.155 | 23.5 | 3.75 | 1.55 | 1.035 |
| ff, 0 C, 0.715 V | 1.0085 | +0.9 | 0.434 | 0.290 | 0.416 | 0.415 | +1.5 | 0.343 | 0.385 | 0.000881 | 0.0106 | 0.000465 | 0.00881 | 1.069 |
| ff, 85 C, 0.715 V | 1.0278 | +2.8 | 0.376 | 0.347 | 0.419 | 0.415 | +4.5 | 0.343 | 0.400 | 0.889 | 14.7 | 3.13 | 8.89 | 1.089 |
| fs, 85 C, 0.715 V | 1.0102 | +1.0 | 0.404 | 0.234 | 0.416 | 0.415 | +1.4 | 0.343 | 0.399 | 0.883 | 12.8 | 3.13 | 8.83 | 1.071 |

The pnpMPA is the kit's model placed on M2's well at the area and perimeter of M2's source diffusion. M1's vertical NPN has no kit model, so its collector current is estimated as an assumed beta of 10 times M1's body current.

| loop | crossing | low-frequency gain (dB) | unity gain (MHz) | phase margin (deg) | run |
|---|---|---|---|---|---|
| replica | tt, 27 C, 0.65 V | 54.9 | 2.331 | 57.8 | sizing/runs/lna/bias/loop/replica_voltage_tt27 |
| replica | ss, 0 C, 0.585 V | 41.0 | 2.571 | 55.1 | sizing/runs/lna/bias/loop/replica_voltage_ss0 |
| servo | tt, 27 C, 0.65 V | 51.2 | 0.182 | 71.8 | sizing/runs/lna/bias/loop/servo_voltage_tt27 |
| servo | ss, 0 C, 0.585 V | 32.5 | 0.161 | 74.6 | sizing/runs/lna/bias/loop/servo_voltage_ss0 |

The loop gain is Middlebrook's, from a voltage and a current injection at the amplifier's output ahead of the gate feed.

Start-up at ss, 0 C, 0.585 V with vdd and the reference ramped from zero in 10 us: the midpoint is within 1% of its final value after 22.8 us and M1's current after 23.2 us (run sizing/runs/lna/bias/startup_ss0).

The clamp probe turns both body replicas off, so that each drive runs into its limit, at the hot fast crossings where a forward-biased well draws the most (runs build/sizing/runs/lna/bias/clamp):

| crossing | b1 (V) | b2 (V) | M1 body (uA) | M2 well (uA) | pnpMPA collector (uA) |
|---|---|---|---|---|---|
| ff, 85 C, 0.715 V | 0.556 | 0.255 | 0.685 | 0.226 | 0.041 |
| fs, 85 C, 0.715 V | 0.553 | 0.249 | 0.642 | 0.227 | 0.048 |

### Stability

The least Rollett factor mu from 0.1 to 20 GHz, and where it falls, with a gate-loop inductance in series with C1's return, which extraction cannot give (runs build/sizing/runs/lna/circuit and gate_loop_*). At the low end of the sweep the output sees only Cout, so S22 nears 1 and mu nears 1 / |S22| from above.

| crossing | 0 nH | 0.25 nH | 0.5 nH |
|---|---|---|---|
| tt, 27 C, 0.65 V | 1.037 at 0.1 GHz | 1.037 at 0.1 GHz | 1.037 at 0.1 GHz |
| ss, 0 C, 0.585 V | 1.036 at 0.1 GHz | 1.036 at 0.1 GHz | 1.015 at 8.7 GHz |
| fs, 0 C, 0.585 V | 1.036 at 0.1 GHz | 1.036 at 0.1 GHz | 1.036 at 0.1 GHz |
| ss, 85 C, 0.585 V | 1.038 at 0.1 GHz | 1.038 at 0.1 GHz | 1.038 at 0.1 GHz |
| ff, 0 C, 0.715 V | 1.036 at 0.1 GHz | 1.036 at 0.1 GHz | 1.020 at 8.7 GHz |
| ff, 85 C, 0.715 V | 1.038 at 0.1 GHz | 1.038 at 0.1 GHz | 1.038 at 0.1 GHz |
| fs, 85 C, 0.715 V | 1.038 at 0.1 GHz | 1.038 at 0.1 GHz | 1.038 at 0.1 GHz |

### MIM capacitors

Every MIM is a bank of equal square cap_rfcmim units with the substrate pin on vss, and the bottom plate on the side of lower impedance. The bias block's capacitors are banks too, with the bottom plate on vss.

| capacitor | value (pF) | units | side (um) | area (um2) | bottom plate on |
|---|---|---|---|---|---|
| cin | 5.000 | 1 | 57.680 | 3327 | rfin |
| c1 | 5.000 | 1 | 57.680 | 3327 | C1's return |
| cy | 8.000 | 1 | 72.975 | 5325 | vss |
| cc | 3.814 | 1 | 50.370 | 2537 | M2's gate side |
| cout | 3.447 | 1 | 47.885 | 2293 | the output side |
| cp | 0.101 | 1 | 8.155 | 67 | vss |

The side of lower impedance is found on the searched design at tt, 27 C, 0.65 V with a 1 A ac current into each side in turn (runs build/sizing/runs/lna/impedance), by the geometric mean over the three frequencies:

| capacitor | side | 3.1 GHz (ohm) | 6.85 GHz (ohm) | 10.6 GHz (ohm) | geometric mean (ohm) |
|---|---|---|---|---|---|
| cin | rfin | 26.2 | 25.5 | 29.1 | 26.9 |
| cin | s1 | 28.7 | 25.6 | 29.2 | 27.8 |
| cc | d1 | 191.1 | 40.8 | 179.8 | 111.9 |
| cc | g2a | 155.1 | 45.7 | 185.8 | 109.6 |
| cout | d2 | 39.0 | 49.9 | 40.5 | 42.9 |
| cout | rfout | 34.0 | 31.1 | 22.5 | 28.8 |

The RF capacitors take 16876 um2. With ideal capacitors of the same values the least S21 at tt, 27 C, 0.65 V is -2.30 dB against -2.43 dB with the bottom plates (runs sizing/runs/lna/ideal_mim/d0/tt_27_650mv_circuit_lg0p and sizing/runs/lna/circuit/noise/tt_27_650mv_circuit_lg0p).
