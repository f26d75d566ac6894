# Sizing study

This report is written by `make sizing` (sizing/study.py), which also writes cells/lna_cgcs/sizes.toml and the study's schematic sizing/lna_cgcs_study.spice. Every figure and table below comes from that command, with the kit's models and one ngspice thread per run, each run in its own folder under build/sizing/runs. The device study chooses the devices and their bias from the budgets at the worst crossings. The stage and network study then sets the stages, the networks, the transistor bias and the noise budget, and its result table holds the block's binding rows at every crossing. `make sizing-check` re-simulates the design of cells/lna_cgcs/sizes.toml at the crossings of the result and supply tables and fails unless its result, supply, bias and stability tables come out exactly as below. `make sizing-mismatch` writes the last section, the mismatch samples.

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
| Ls1 | 2.84 nH |
| Ld1 | 3.52 nH |
| Lg2 | 2.17 nH |
| Ld2 | 7.23 nH |
| Rd2 | 54.8 ohm, in the DC path |
| Cin, C1, Cy, Cc, Cout | 4.08, 1.15, 8.00, 2.79, 3.69 pF |
| Rc1, in series with C1 | 17.5 ohm |
| output L-match | none |

### Result table

Every locked corner of signoff/lna_cgcs.limits.toml (tt, ss, ss_fastpassives, ff, ff_slowpassives, sf, fs) is run with its own resistor and MIM library sections at 0 and 85 C and at 0.585 and 0.715 V, after the typical corner at its own 27 C and 0.65 V, and each crossing is run with 0, 0.25 and 0.5 nH in series with C1's return, which extraction cannot give. S21 and S11 are the least and greatest in band (3.1 to 10.6 GHz), NF the greatest and least in band, mu the least from 0.1 to 20 GHz, and the body current the larger of M1's and M2's. The supply current is given at each crossing's own supply here, and the row's own figure, at 0.65 V, is in the supply table below. Values outside the specification are in bold. Runs are under build/.

| crossing | S21 min (dB) | S11 max (dB) | NF max (dB) | NF min (dB) | supply (mA) | mu min | body current (uA) | rail faults | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V, 0 nH | **-3.63** | -9.73 | **8.79** | 6.32 | 1.236 | 1.040 | 0.0001 (M2) | none | sizing/runs/lna/circuit/current/tt_27_650_650mv_circuit_lg0p |
| tt, 27 C, 0.65 V, 0.25 nH | **-3.37** | -9.84 | **8.70** | 6.28 | 1.236 | 1.040 | 0.0001 (M2) | none | sizing/runs/lna/circuit/chosen/tt_27_650_650mv_circuit_lg250p |
| tt, 27 C, 0.65 V, 0.5 nH | **-4.95** | -9.95 | **10.09** | 6.23 | 1.236 | 1.040 | 0.0001 (M2) | none | sizing/runs/lna/circuit/chosen/tt_27_650_650mv_circuit_lg500p |
| tt, 0 C, 0.585 V, 0 nH | **-3.63** | -9.74 | **8.48** | 6.00 | 1.214 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/tt_0_585_585mv_circuit_lg0p |
| tt, 0 C, 0.585 V, 0.25 nH | **-3.37** | -9.84 | **8.39** | 5.95 | 1.214 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/tt_0_585_585mv_circuit_lg250p |
| tt, 0 C, 0.585 V, 0.5 nH | **-5.29** | -9.95 | **9.95** | 5.91 | 1.214 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/tt_0_585_585mv_circuit_lg500p |
| tt, 0 C, 0.715 V, 0 nH | **-3.06** | -9.81 | **8.13** | 5.87 | 1.245 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/tt_0_715_715mv_circuit_lg0p |
| tt, 0 C, 0.715 V, 0.25 nH | **-2.78** | -9.91 | **8.04** | 5.83 | 1.245 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/tt_0_715_715mv_circuit_lg250p |
| tt, 0 C, 0.715 V, 0.5 nH | **-4.46** | -10.02 | **9.51** | 5.79 | 1.245 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/tt_0_715_715mv_circuit_lg500p |
| tt, 85 C, 0.585 V, 0 nH | **-4.74** | -9.61 | **10.16** | 7.24 | 1.236 | 1.040 | 0.0027 (M2) | none | sizing/runs/lna/circuit/current/tt_85_585_585mv_circuit_lg0p |
| tt, 85 C, 0.585 V, 0.25 nH | **-4.50** | -9.72 | **10.06** | 7.19 | 1.236 | 1.040 | 0.0027 (M2) | none | sizing/runs/lna/circuit/chosen/tt_85_585_585mv_circuit_lg250p |
| tt, 85 C, 0.585 V, 0.5 nH | **-5.79** | -9.83 | **11.24** | 7.14 | 1.236 | 1.040 | 0.0027 (M2) | none | sizing/runs/lna/circuit/chosen/tt_85_585_585mv_circuit_lg500p |
| tt, 85 C, 0.715 V, 0 nH | **-4.11** | -9.73 | **9.71** | 7.08 | 1.261 | 1.041 | 0.0075 (M2) | none | sizing/runs/lna/circuit/current/tt_85_715_715mv_circuit_lg0p |
| tt, 85 C, 0.715 V, 0.25 nH | **-3.86** | -9.84 | **9.62** | 7.03 | 1.261 | 1.041 | 0.0075 (M2) | none | sizing/runs/lna/circuit/chosen/tt_85_715_715mv_circuit_lg250p |
| tt, 85 C, 0.715 V, 0.5 nH | **-4.89** | -9.95 | **10.74** | 6.98 | 1.261 | 1.041 | 0.0075 (M2) | none | sizing/runs/lna/circuit/chosen/tt_85_715_715mv_circuit_lg500p |
| ss, 0 C, 0.585 V, 0 nH | **-3.15** | -9.77 | **8.23** | 5.81 | 1.223 | 1.046 | 0.0027 (M2) | none | sizing/runs/lna/circuit/current/ss_0_585_585mv_circuit_lg0p |
| ss, 0 C, 0.585 V, 0.25 nH | **-2.89** | -9.86 | **8.16** | 5.77 | 1.223 | 1.046 | 0.0027 (M2) | none | sizing/runs/lna/circuit/chosen/ss_0_585_585mv_circuit_lg250p |
| ss, 0 C, 0.585 V, 0.5 nH | **-5.26** | -9.95 | **9.99** | 5.73 | 1.223 | 1.046 | 0.0027 (M2) | none | sizing/runs/lna/circuit/chosen/ss_0_585_585mv_circuit_lg500p |
| ss, 0 C, 0.715 V, 0 nH | **-2.78** | -9.62 | **8.02** | 5.81 | 1.244 | 1.047 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/ss_0_715_715mv_circuit_lg0p |
| ss, 0 C, 0.715 V, 0.25 nH | **-2.51** | -9.71 | **7.94** | 5.78 | 1.244 | 1.047 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ss_0_715_715mv_circuit_lg250p |
| ss, 0 C, 0.715 V, 0.5 nH | **-4.45** | -9.81 | **9.60** | 5.75 | 1.244 | 1.047 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ss_0_715_715mv_circuit_lg500p |
| ss, 85 C, 0.585 V, 0 nH | **-4.46** | -9.43 | **10.01** | 7.18 | 1.233 | 1.049 | 0.0216 (M2) | none | sizing/runs/lna/circuit/current/ss_85_585_585mv_circuit_lg0p |
| ss, 85 C, 0.585 V, 0.25 nH | **-4.22** | -9.54 | **9.92** | 7.13 | 1.233 | 1.049 | 0.0216 (M2) | none | sizing/runs/lna/circuit/chosen/ss_85_585_585mv_circuit_lg250p |
| ss, 85 C, 0.585 V, 0.5 nH | **-5.84** | -9.65 | **11.36** | 7.08 | 1.233 | 1.049 | 0.0216 (M2) | none | sizing/runs/lna/circuit/chosen/ss_85_585_585mv_circuit_lg500p |
| ss, 85 C, 0.715 V, 0 nH | **-3.90** | -9.55 | **9.63** | 7.04 | 1.259 | 1.050 | 0.0064 (M2) | none | sizing/runs/lna/circuit/current/ss_85_715_715mv_circuit_lg0p |
| ss, 85 C, 0.715 V, 0.25 nH | **-3.66** | -9.65 | **9.55** | 7.00 | 1.259 | 1.050 | 0.0064 (M2) | none | sizing/runs/lna/circuit/chosen/ss_85_715_715mv_circuit_lg250p |
| ss, 85 C, 0.715 V, 0.5 nH | **-4.99** | -9.76 | **10.89** | 6.95 | 1.259 | 1.050 | 0.0064 (M2) | none | sizing/runs/lna/circuit/chosen/ss_85_715_715mv_circuit_lg500p |
| ss_fastpassives, 0 C, 0.585 V, 0 nH | **-3.30** | -10.18 | **8.22** | 5.81 | 1.193 | 1.031 | 0.0012 (M2) | none | sizing/runs/lna/circuit/current/ss_fastpassives_0_585_585mv_circuit_lg0p |
| ss_fastpassives, 0 C, 0.585 V, 0.25 nH | **-3.04** | -10.28 | **8.12** | 5.77 | 1.193 | 1.031 | 0.0012 (M2) | none | sizing/runs/lna/circuit/chosen/ss_fastpassives_0_585_585mv_circuit_lg250p |
| ss_fastpassives, 0 C, 0.585 V, 0.5 nH | **-3.88** | -10.38 | **8.98** | 5.73 | 1.193 | 1.031 | 0.0012 (M2) | none | sizing/runs/lna/circuit/chosen/ss_fastpassives_0_585_585mv_circuit_lg500p |
| ss_fastpassives, 0 C, 0.715 V, 0 nH | **-2.97** | -10.05 | **8.03** | 5.77 | 1.215 | 1.032 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/ss_fastpassives_0_715_715mv_circuit_lg0p |
| ss_fastpassives, 0 C, 0.715 V, 0.25 nH | **-2.70** | -10.15 | **7.93** | 5.73 | 1.215 | 1.032 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ss_fastpassives_0_715_715mv_circuit_lg250p |
| ss_fastpassives, 0 C, 0.715 V, 0.5 nH | **-3.11** | -10.25 | **8.66** | 5.69 | 1.215 | 1.032 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ss_fastpassives_0_715_715mv_circuit_lg500p |
| ss_fastpassives, 85 C, 0.585 V, 0 nH | **-4.55** | -9.88 | **9.96** | 7.18 | 1.206 | 1.034 | 0.0171 (M2) | none | sizing/runs/lna/circuit/current/ss_fastpassives_85_585_585mv_circuit_lg0p |
| ss_fastpassives, 85 C, 0.585 V, 0.25 nH | **-4.31** | -9.98 | **9.86** | 7.13 | 1.206 | 1.034 | 0.0171 (M2) | none | sizing/runs/lna/circuit/chosen/ss_fastpassives_85_585_585mv_circuit_lg250p |
| ss_fastpassives, 85 C, 0.585 V, 0.5 nH | **-4.42** | -10.09 | **10.28** | 7.08 | 1.206 | 1.034 | 0.0171 (M2) | none | sizing/runs/lna/circuit/chosen/ss_fastpassives_85_585_585mv_circuit_lg500p |
| ss_fastpassives, 85 C, 0.715 V, 0 nH | **-4.06** | -10.01 | **9.63** | 7.00 | 1.232 | 1.034 | 0.0076 (M2) | none | sizing/runs/lna/circuit/current/ss_fastpassives_85_715_715mv_circuit_lg0p |
| ss_fastpassives, 85 C, 0.715 V, 0.25 nH | **-3.81** | -10.11 | **9.52** | 6.96 | 1.232 | 1.034 | 0.0076 (M2) | none | sizing/runs/lna/circuit/chosen/ss_fastpassives_85_715_715mv_circuit_lg250p |
| ss_fastpassives, 85 C, 0.715 V, 0.5 nH | **-3.62** | -10.22 | **9.90** | 6.92 | 1.232 | 1.034 | 0.0076 (M2) | none | sizing/runs/lna/circuit/chosen/ss_fastpassives_85_715_715mv_circuit_lg500p |
| ff, 0 C, 0.585 V, 0 nH | **-3.71** | -10.02 | **8.47** | 5.98 | 1.219 | 1.031 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/ff_0_585_585mv_circuit_lg0p |
| ff, 0 C, 0.585 V, 0.25 nH | **-3.44** | -10.12 | **8.37** | 5.93 | 1.219 | 1.031 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ff_0_585_585mv_circuit_lg250p |
| ff, 0 C, 0.585 V, 0.5 nH | **-4.97** | -10.23 | **9.65** | 5.89 | 1.219 | 1.031 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ff_0_585_585mv_circuit_lg500p |
| ff, 0 C, 0.715 V, 0 nH | **-3.15** | -10.09 | **8.12** | 5.83 | 1.246 | 1.031 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/ff_0_715_715mv_circuit_lg0p |
| ff, 0 C, 0.715 V, 0.25 nH | **-2.87** | -10.19 | **8.02** | 5.80 | 1.246 | 1.031 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ff_0_715_715mv_circuit_lg250p |
| ff, 0 C, 0.715 V, 0.5 nH | **-4.14** | -10.30 | **9.21** | 5.76 | 1.246 | 1.031 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ff_0_715_715mv_circuit_lg500p |
| ff, 85 C, 0.585 V, 0 nH | **-4.74** | -9.89 | **10.12** | 7.21 | 1.244 | 1.033 | 0.0033 (M2) | none | sizing/runs/lna/circuit/current/ff_85_585_585mv_circuit_lg0p |
| ff, 85 C, 0.585 V, 0.25 nH | **-4.50** | -10.00 | **10.01** | 7.16 | 1.244 | 1.033 | 0.0033 (M2) | none | sizing/runs/lna/circuit/chosen/ff_85_585_585mv_circuit_lg250p |
| ff, 85 C, 0.585 V, 0.5 nH | **-5.37** | -10.11 | **10.88** | 7.11 | 1.244 | 1.033 | 0.0033 (M2) | none | sizing/runs/lna/circuit/chosen/ff_85_585_585mv_circuit_lg500p |
| ff, 85 C, 0.715 V, 0 nH | **-4.14** | -10.01 | **9.68** | 7.04 | 1.267 | 1.033 | 0.0092 (M2) | none | sizing/runs/lna/circuit/current/ff_85_715_715mv_circuit_lg0p |
| ff, 85 C, 0.715 V, 0.25 nH | **-3.89** | -10.12 | **9.58** | 7.00 | 1.267 | 1.033 | 0.0092 (M2) | none | sizing/runs/lna/circuit/chosen/ff_85_715_715mv_circuit_lg250p |
| ff, 85 C, 0.715 V, 0.5 nH | **-4.47** | -10.23 | **10.38** | 6.95 | 1.267 | 1.033 | 0.0092 (M2) | none | sizing/runs/lna/circuit/chosen/ff_85_715_715mv_circuit_lg500p |
| ff_slowpassives, 0 C, 0.585 V, 0 nH | **-3.62** | -9.63 | **8.52** | 5.99 | 1.247 | 1.046 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/ff_slowpassives_0_585_585mv_circuit_lg0p |
| ff_slowpassives, 0 C, 0.585 V, 0.25 nH | **-3.35** | -9.73 | **8.44** | 5.95 | 1.247 | 1.046 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ff_slowpassives_0_585_585mv_circuit_lg250p |
| ff_slowpassives, 0 C, 0.585 V, 0.5 nH | **-6.42** | -9.84 | **10.77** | 5.92 | 1.247 | 1.046 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ff_slowpassives_0_585_585mv_circuit_lg500p |
| ff_slowpassives, 0 C, 0.715 V, 0 nH | **-2.96** | -9.68 | **8.11** | 5.85 | 1.276 | 1.046 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/ff_slowpassives_0_715_715mv_circuit_lg0p |
| ff_slowpassives, 0 C, 0.715 V, 0.25 nH | **-2.69** | -9.79 | **8.04** | 5.81 | 1.276 | 1.046 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ff_slowpassives_0_715_715mv_circuit_lg250p |
| ff_slowpassives, 0 C, 0.715 V, 0.5 nH | **-5.50** | -9.89 | **10.23** | 5.78 | 1.276 | 1.046 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/ff_slowpassives_0_715_715mv_circuit_lg500p |
| ff_slowpassives, 85 C, 0.585 V, 0 nH | **-4.70** | -9.47 | **10.21** | 7.23 | 1.271 | 1.048 | 0.0035 (M2) | none | sizing/runs/lna/circuit/current/ff_slowpassives_85_585_585mv_circuit_lg0p |
| ff_slowpassives, 85 C, 0.585 V, 0.25 nH | **-4.46** | -9.58 | **10.12** | 7.18 | 1.271 | 1.048 | 0.0035 (M2) | none | sizing/runs/lna/circuit/chosen/ff_slowpassives_85_585_585mv_circuit_lg250p |
| ff_slowpassives, 85 C, 0.585 V, 0.5 nH | **-6.87** | -9.69 | **12.07** | 7.14 | 1.271 | 1.048 | 0.0035 (M2) | none | sizing/runs/lna/circuit/chosen/ff_slowpassives_85_585_585mv_circuit_lg500p |
| ff_slowpassives, 85 C, 0.715 V, 0 nH | **-3.99** | -9.58 | **9.69** | 7.04 | 1.294 | 1.049 | 0.0078 (M2) | none | sizing/runs/lna/circuit/current/ff_slowpassives_85_715_715mv_circuit_lg0p |
| ff_slowpassives, 85 C, 0.715 V, 0.25 nH | **-3.74** | -9.68 | **9.61** | 6.99 | 1.294 | 1.049 | 0.0078 (M2) | none | sizing/runs/lna/circuit/chosen/ff_slowpassives_85_715_715mv_circuit_lg250p |
| ff_slowpassives, 85 C, 0.715 V, 0.5 nH | **-5.87** | -9.79 | **11.46** | 6.95 | 1.294 | 1.049 | 0.0078 (M2) | none | sizing/runs/lna/circuit/chosen/ff_slowpassives_85_715_715mv_circuit_lg500p |
| sf, 0 C, 0.585 V, 0 nH | **-3.57** | -9.83 | **8.42** | 5.95 | 1.216 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/sf_0_585_585mv_circuit_lg0p |
| sf, 0 C, 0.585 V, 0.25 nH | **-3.30** | -9.94 | **8.32** | 5.91 | 1.216 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/sf_0_585_585mv_circuit_lg250p |
| sf, 0 C, 0.585 V, 0.5 nH | **-5.12** | -10.04 | **9.80** | 5.86 | 1.216 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/sf_0_585_585mv_circuit_lg500p |
| sf, 0 C, 0.715 V, 0 nH | **-2.99** | -9.86 | **8.08** | 5.84 | 1.248 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/sf_0_715_715mv_circuit_lg0p |
| sf, 0 C, 0.715 V, 0.25 nH | **-2.72** | -9.96 | **7.99** | 5.81 | 1.248 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/sf_0_715_715mv_circuit_lg250p |
| sf, 0 C, 0.715 V, 0.5 nH | **-4.29** | -10.06 | **9.37** | 5.76 | 1.248 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/sf_0_715_715mv_circuit_lg500p |
| sf, 85 C, 0.585 V, 0 nH | **-4.68** | -9.65 | **10.12** | 7.22 | 1.237 | 1.040 | 0.0028 (M2) | none | sizing/runs/lna/circuit/current/sf_85_585_585mv_circuit_lg0p |
| sf, 85 C, 0.585 V, 0.25 nH | **-4.44** | -9.76 | **10.01** | 7.17 | 1.237 | 1.040 | 0.0028 (M2) | none | sizing/runs/lna/circuit/chosen/sf_85_585_585mv_circuit_lg250p |
| sf, 85 C, 0.585 V, 0.5 nH | **-5.63** | -9.87 | **11.11** | 7.12 | 1.237 | 1.040 | 0.0028 (M2) | none | sizing/runs/lna/circuit/chosen/sf_85_585_585mv_circuit_lg500p |
| sf, 85 C, 0.715 V, 0 nH | **-4.04** | -9.76 | **9.67** | 7.06 | 1.263 | 1.041 | 0.0076 (M2) | none | sizing/runs/lna/circuit/current/sf_85_715_715mv_circuit_lg0p |
| sf, 85 C, 0.715 V, 0.25 nH | **-3.79** | -9.87 | **9.57** | 7.01 | 1.263 | 1.041 | 0.0076 (M2) | none | sizing/runs/lna/circuit/chosen/sf_85_715_715mv_circuit_lg250p |
| sf, 85 C, 0.715 V, 0.5 nH | **-4.73** | -9.98 | **10.61** | 6.96 | 1.263 | 1.041 | 0.0076 (M2) | none | sizing/runs/lna/circuit/chosen/sf_85_715_715mv_circuit_lg500p |
| fs, 0 C, 0.585 V, 0 nH | **-3.54** | -9.72 | **8.44** | 5.97 | 1.219 | 1.038 | 0.0001 (M2) | none | sizing/runs/lna/circuit/current/fs_0_585_585mv_circuit_lg0p |
| fs, 0 C, 0.585 V, 0.25 nH | **-3.28** | -9.82 | **8.35** | 5.93 | 1.219 | 1.038 | 0.0001 (M2) | none | sizing/runs/lna/circuit/chosen/fs_0_585_585mv_circuit_lg250p |
| fs, 0 C, 0.585 V, 0.5 nH | **-5.32** | -9.93 | **10.01** | 5.88 | 1.219 | 1.038 | 0.0001 (M2) | none | sizing/runs/lna/circuit/chosen/fs_0_585_585mv_circuit_lg500p |
| fs, 0 C, 0.715 V, 0 nH | **-3.02** | -9.79 | **8.12** | 5.84 | 1.242 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/current/fs_0_715_715mv_circuit_lg0p |
| fs, 0 C, 0.715 V, 0.25 nH | **-2.75** | -9.89 | **8.03** | 5.81 | 1.242 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/fs_0_715_715mv_circuit_lg250p |
| fs, 0 C, 0.715 V, 0.5 nH | **-4.52** | -10.00 | **9.58** | 5.78 | 1.242 | 1.039 | 0.0000 (M2) | none | sizing/runs/lna/circuit/chosen/fs_0_715_715mv_circuit_lg500p |
| fs, 85 C, 0.585 V, 0 nH | **-4.67** | -9.60 | **10.11** | 7.22 | 1.235 | 1.041 | 0.0028 (M2) | none | sizing/runs/lna/circuit/current/fs_85_585_585mv_circuit_lg0p |
| fs, 85 C, 0.585 V, 0.25 nH | **-4.43** | -9.71 | **10.01** | 7.17 | 1.235 | 1.041 | 0.0028 (M2) | none | sizing/runs/lna/circuit/chosen/fs_85_585_585mv_circuit_lg250p |
| fs, 85 C, 0.585 V, 0.5 nH | **-5.83** | -9.82 | **11.30** | 7.12 | 1.235 | 1.041 | 0.0028 (M2) | none | sizing/runs/lna/circuit/chosen/fs_85_585_585mv_circuit_lg500p |
| fs, 85 C, 0.715 V, 0 nH | **-4.08** | -9.72 | **9.70** | 7.06 | 1.260 | 1.041 | 0.0074 (M2) | none | sizing/runs/lna/circuit/current/fs_85_715_715mv_circuit_lg0p |
| fs, 85 C, 0.715 V, 0.25 nH | **-3.84** | -9.83 | **9.61** | 7.02 | 1.260 | 1.041 | 0.0074 (M2) | none | sizing/runs/lna/circuit/chosen/fs_85_715_715mv_circuit_lg250p |
| fs, 85 C, 0.715 V, 0.5 nH | **-4.94** | -9.94 | **10.80** | 6.97 | 1.260 | 1.041 | 0.0074 (M2) | none | sizing/runs/lna/circuit/chosen/fs_85_715_715mv_circuit_lg500p |

![S21 and NF of the chosen design](sizing/lna_band.png)

Figure 3. Made by `make sizing`, runs build/sizing/runs/lna/circuit/retune.

- The s21 row is not met in 87 of 87 runs; the worst is -6.868 at ff_slowpassives, 85 C, 0.585 V, 0.5 nH.
- The nf row is not met in 87 of 87 runs; the worst is 12.073 at ff_slowpassives, 85 C, 0.585 V, 0.5 nH.

### Supply current

The supply-current row is read at 0.65 V, with the bias reference and its mirror included, at every locked corner and at 0 and 85 C (operating-point runs, build/sizing/runs/lna/supply).

| crossing | supply (mA) | M1 (mA) | rail faults | run |
|---|---|---|---|---|
| tt, 0 C, 0.65 V | 1.231 | 0.9842 | none | sizing/runs/lna/supply/chosen/tt_0_650_650mv_circuit_lg0p |
| tt, 85 C, 0.65 V | 1.249 | 0.9986 | none | sizing/runs/lna/supply/chosen/tt_85_650_650mv_circuit_lg0p |
| ss, 0 C, 0.65 V | 1.229 | 0.9858 | none | sizing/runs/lna/supply/chosen/ss_0_650_650mv_circuit_lg0p |
| ss, 85 C, 0.65 V | 1.247 | 0.9993 | none | sizing/runs/lna/supply/chosen/ss_85_650_650mv_circuit_lg0p |
| ss_fastpassives, 0 C, 0.65 V | 1.200 | 0.9562 | none | sizing/runs/lna/supply/chosen/ss_fastpassives_0_650_650mv_circuit_lg0p |
| ss_fastpassives, 85 C, 0.65 V | 1.220 | 0.9715 | none | sizing/runs/lna/supply/chosen/ss_fastpassives_85_650_650mv_circuit_lg0p |
| ff, 0 C, 0.65 V | 1.233 | 0.9831 | none | sizing/runs/lna/supply/chosen/ff_0_650_650mv_circuit_lg0p |
| ff, 85 C, 0.65 V | 1.256 | 1.0007 | none | sizing/runs/lna/supply/chosen/ff_85_650_650mv_circuit_lg0p |
| ff_slowpassives, 0 C, 0.65 V | 1.263 | 1.0132 | none | sizing/runs/lna/supply/chosen/ff_slowpassives_0_650_650mv_circuit_lg0p |
| ff_slowpassives, 85 C, 0.65 V | 1.283 | 1.0294 | none | sizing/runs/lna/supply/chosen/ff_slowpassives_85_650_650mv_circuit_lg0p |
| sf, 0 C, 0.65 V | 1.233 | 0.9862 | none | sizing/runs/lna/supply/chosen/sf_0_650_650mv_circuit_lg0p |
| sf, 85 C, 0.65 V | 1.251 | 1.0002 | none | sizing/runs/lna/supply/chosen/sf_85_650_650mv_circuit_lg0p |
| fs, 0 C, 0.65 V | 1.229 | 0.9825 | none | sizing/runs/lna/supply/chosen/fs_0_650_650mv_circuit_lg0p |
| fs, 85 C, 0.65 V | 1.248 | 0.9979 | none | sizing/runs/lna/supply/chosen/fs_85_650_650mv_circuit_lg0p |

### Network search

The networks named by the plan are searched by differential evolution (SciPy, seed 20261224, 20 generations of 4 per searched value, 1260 designs, 0 failed runs, 0 runs left out where the chosen devices cannot carry the current) over Ls1, Ld1, Lg2, Ld2, Rd2, Cc, Cout, Crd, Lo, Cp and a damping resistor Rc1 in series with C1, with the stack current (0.8, 1, 1.2 mA), M2's finger count (100, 150, 200), the output L-match and Rd2's place as choices. Cin, C1 and Cy are held at 5, 5 and 8 pF. Each design is run at tt, 27 C, 0.65 V and ss, 85 C, 0.585 V with typical passives, where the device study found the least gain, with the gates and bodies set by ideal loops behind chokes at the corner-tracking values of the device runs, and M1 and M2 merged into instances of ten fingers to cut the run time tenfold. The cost is the least S21 less three times the excess of S11 over -8 dB, of NF over 6 dB and of mu below 1 (in band, with 0 and with 0.5 nH of gate-loop inductance), with 10 dB for each gate or body that the device runs put outside the rails at any of the five crossings. Each search's design of least cost is then run with the per-finger netlist and the transistor bias at every crossing and gate-loop inductance of the result table, and the same cost over those runs picks the network of the chosen design. Every figure of it in this report comes from those runs.

| output network | current, M2 fingers | S21 min tt (dB) | S21 min ss 85 C (dB) | S11 max (dB) | NF max (dB) | cost |
|---|---|---|---|---|---|---|
| shunt-peaked CS load, Rd2 in the DC path | 1.0 mA, 100 | -2.97 | -3.68 | -10.07 | 9.14 | 19.29 |
| shunt-peaked CS load, Rd2 out of the DC path | 1.0 mA, 100 | -4.15 | -4.96 | -10.03 | 9.80 | 24.15 |
| output L-match, Rd2 in the DC path | 1.0 mA, 100 | -5.47 | -5.95 | -10.32 | 9.18 | 21.83 |
| output L-match, Rd2 out of the DC path | 1.0 mA, 150 | -7.19 | -7.88 | -9.36 | 11.48 | 37.08 |

Figures of the merged-finger search runs, `make sizing`, runs build/sizing/runs/lna/search/network/*. A second search with the same set-up starts from the network search's design and minimises the largest NF instead (seed 20261225, 15 generations, 960 designs, 0 failed runs, least cost 9.12), to find the noise floor of the topology.

A third search, the retune, starts from the noise-first design with C1 (1 to 20 pF) and Cin (1 to 10 pF) free as well, and runs each design at tt, 27 C, 0.65 V, ss, 85 C, 0.585 V, ss_fastpassives, 0 C, 0.585 V, ff, 0 C, 0.715 V with the passives of each corner. Its cost is the least S21 less three times the excess of S11 over -9.5 dB and of ten times mu below 1.03, each at 0 and at 0.5 nH in C1's return, so that mismatch and the per-finger netlist leave the rows met, with the NF excess averaged over the crossings (seed 20261226, 12 generations, 884 designs, 0 failed runs, least cost 13.44).

On the per-finger runs the cost is 1348.74 for the network search's design and 1099.71 for the noise-first search's design and 852.39 for the retune's design, so the chosen design is the retune's (runs build/sizing/runs/lna/circuit/retune).


### Replica margin

M1's current is set by a replica that carries 1/ratio of M1's fingers and current, so that mismatch between the two spreads M1's current. The replica is sized so that no held row (S11, mu, supply and body current, the rails) breaks within 3 sigma of that spread. The spread is taken from operating-point runs over 60 seeds at tt, 27 C, 0.65 V; ss_fastpassives, 0 C, 0.585 V and ff, 0 C, 0.715 V, and sigma is the largest of these crossings. A source in series with the replica's gate then forces its threshold by plus and minus 2, 4, 8, 16 and 32 mV at every locked crossing, with 0, 0.25 and 0.5 nH in C1's return. The M1 error at which a row breaks is interpolated linearly between the last offset at which it holds and the first at which it breaks.

Breaks are counted from the crossing's unforced operating point, as a fraction of the design current. The plus side is met where the least break lies above the samples' mean shift from their unforced run plus 3 sigma, and the minus side likewise below. A row that is broken without any offset, or a sample without a resolved operating point, leaves the margin unmet. A row that holds over the whole grid counts with the largest error reached. The supply row is read at each crossing's own supply rather than at 0.65 V, which is pessimistic at 0.715 V.

| ratio | replica fingers | replica current (uA) | supply at tt (mA) | area (um2) | mean M1 error | sigma | 3 sigma | unresolved | least break, plus | least break, minus | breaks from | met | met on rows held unforced |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 100 | 1 | 10 | 1.048 | 161 | -6.0% to -1.5% | 10.9% | 32.8% | 1 of 180 | +8.1% (rails, ss_fastpassives, 0 C, 0.585 V, 0 nH) | beyond -33.2% (ff, 85 C, 0.585 V, 0 nH) | 1/100 | **no** | **no**, plus -24.2%, minus -0.3% |
| 50 | 2 | 20 | 1.058 | 321 | -6.4% to -1.7% | 7.0% | 21.1% | 2 of 180 | +8.1% (rails, ss_fastpassives, 0 C, 0.585 V, 0 nH) | beyond -33.2% (ff, 85 C, 0.585 V, 0 nH) | 1/100 | **no** | **no**, plus -11.9% |
| 20 | 5 | 50 | 1.087 | 805 | -5.6% to -1.1% | 5.7% | 17.2% | 0 of 180 | +8.1% (rails, ss_fastpassives, 0 C, 0.585 V, 0 nH) | beyond -33.2% (ff, 85 C, 0.585 V, 0 nH) | 1/100 | **no** | **no**, plus -8.9% |
| 10 | 10 | 100 | 1.137 | 1606 | -5.8% to -1.4% | 4.2% | 12.6% | 1 of 180 | +8.1% (rails, ss_fastpassives, 0 C, 0.585 V, 0 nH) | beyond -33.2% (ff, 85 C, 0.585 V, 0 nH) | 1/100 | **no** | **no**, plus -3.9% |
| 5 | 20 | 200 | 1.236 | 3210 | -5.5% to -1.2% | 2.7% | 8.1% | 1 of 180 | +7.6% (rails, ss_fastpassives, 0 C, 0.585 V, 0 nH) | beyond -33.2% (ff, 85 C, 0.585 V, 0 nH) | 1/5 | **no** | **no**, plus -0.1% |

The area is the gate area of the replica and of its PMOS source (4 by 2 um units, one per 0.5 uA) plus the body of its rppd source resistor. The supply at tt is that of the unforced run at the typical crossing. A candidate whose breaks come from another ratio was not swept itself. The last column applies the rule to the rows that hold without any offset, with unresolved samples set aside, and gives the margin of a side that misses.

The chosen ratio is 1/5, which **does not meet** the margin. Its least margin to the 3 sigma limits is -0.1% of the design current. A row is broken unforced at 0 of the 84 pairs of crossing and inductance. Its breaks are listed below. No replica mends a row that is broken unforced, so the ratio is chosen as the first that meets the rule on the rows held unforced, or else the one with the largest margin on them.

| crossing and inductance | first row, plus | break, plus | first row, minus | break, minus |
|---|---|---|---|---|
| tt, 0 C, 0.585 V, 0 nH | rails | +30.1% | none | beyond -36.2% |
| tt, 0 C, 0.585 V, 0.25 nH | rails | +30.1% | none | beyond -36.2% |
| tt, 0 C, 0.585 V, 0.5 nH | rails | +30.1% | none | beyond -36.2% |
| tt, 0 C, 0.715 V, 0 nH | none | beyond +47.3% | none | beyond -36.8% |
| tt, 0 C, 0.715 V, 0.25 nH | none | beyond +47.3% | none | beyond -36.8% |
| tt, 0 C, 0.715 V, 0.5 nH | none | beyond +47.3% | none | beyond -36.8% |
| tt, 85 C, 0.585 V, 0 nH | none | beyond +42.1% | none | beyond -33.2% |
| tt, 85 C, 0.585 V, 0.25 nH | none | beyond +42.1% | none | beyond -33.2% |
| tt, 85 C, 0.585 V, 0.5 nH | none | beyond +42.1% | none | beyond -33.2% |
| tt, 85 C, 0.715 V, 0 nH | none | beyond +42.5% | none | beyond -33.7% |
| tt, 85 C, 0.715 V, 0.25 nH | none | beyond +42.5% | none | beyond -33.7% |
| tt, 85 C, 0.715 V, 0.5 nH | none | beyond +42.5% | none | beyond -33.7% |
| ss, 0 C, 0.585 V, 0 nH | rails | +9.4% | none | beyond -37.5% |
| ss, 0 C, 0.585 V, 0.25 nH | rails | +9.4% | none | beyond -37.5% |
| ss, 0 C, 0.585 V, 0.5 nH | rails | +9.4% | none | beyond -37.5% |
| ss, 0 C, 0.715 V, 0 nH | none | beyond +49.0% | none | beyond -38.1% |
| ss, 0 C, 0.715 V, 0.25 nH | none | beyond +49.0% | none | beyond -38.1% |
| ss, 0 C, 0.715 V, 0.5 nH | s11 | +41.3% | none | beyond -38.1% |
| ss, 85 C, 0.585 V, 0 nH | rails | +17.0% | none | beyond -34.1% |
| ss, 85 C, 0.585 V, 0.25 nH | rails | +17.0% | none | beyond -34.1% |
| ss, 85 C, 0.585 V, 0.5 nH | rails | +17.0% | none | beyond -34.1% |
| ss, 85 C, 0.715 V, 0 nH | none | beyond +44.0% | none | beyond -34.7% |
| ss, 85 C, 0.715 V, 0.25 nH | none | beyond +44.0% | none | beyond -34.7% |
| ss, 85 C, 0.715 V, 0.5 nH | none | beyond +44.0% | none | beyond -34.7% |
| ss_fastpassives, 0 C, 0.585 V, 0 nH | rails | +7.6% | none | beyond -36.7% |
| ss_fastpassives, 0 C, 0.585 V, 0.25 nH | rails | +7.6% | none | beyond -36.7% |
| ss_fastpassives, 0 C, 0.585 V, 0.5 nH | rails | +7.6% | none | beyond -36.7% |
| ss_fastpassives, 0 C, 0.715 V, 0 nH | none | beyond +48.2% | none | beyond -37.3% |
| ss_fastpassives, 0 C, 0.715 V, 0.25 nH | none | beyond +48.2% | none | beyond -37.3% |
| ss_fastpassives, 0 C, 0.715 V, 0.5 nH | none | beyond +48.2% | none | beyond -37.3% |
| ss_fastpassives, 85 C, 0.585 V, 0 nH | rails | +19.5% | none | beyond -33.5% |
| ss_fastpassives, 85 C, 0.585 V, 0.25 nH | rails | +19.5% | none | beyond -33.5% |
| ss_fastpassives, 85 C, 0.585 V, 0.5 nH | rails | +19.5% | none | beyond -33.5% |
| ss_fastpassives, 85 C, 0.715 V, 0 nH | none | beyond +43.3% | none | beyond -34.1% |
| ss_fastpassives, 85 C, 0.715 V, 0.25 nH | none | beyond +43.3% | none | beyond -34.1% |
| ss_fastpassives, 85 C, 0.715 V, 0.5 nH | none | beyond +43.3% | none | beyond -34.1% |
| ff, 0 C, 0.585 V, 0 nH | none | beyond +46.6% | none | beyond -36.1% |
| ff, 0 C, 0.585 V, 0.25 nH | none | beyond +46.6% | none | beyond -36.1% |
| ff, 0 C, 0.585 V, 0.5 nH | none | beyond +46.6% | none | beyond -36.1% |
| ff, 0 C, 0.715 V, 0 nH | none | beyond +47.2% | none | beyond -36.6% |
| ff, 0 C, 0.715 V, 0.25 nH | none | beyond +47.2% | none | beyond -36.6% |
| ff, 0 C, 0.715 V, 0.5 nH | none | beyond +47.2% | none | beyond -36.6% |
| ff, 85 C, 0.585 V, 0 nH | none | beyond +42.0% | none | beyond -33.2% |
| ff, 85 C, 0.585 V, 0.25 nH | none | beyond +42.0% | none | beyond -33.2% |
| ff, 85 C, 0.585 V, 0.5 nH | none | beyond +42.0% | none | beyond -33.2% |
| ff, 85 C, 0.715 V, 0 nH | none | beyond +42.4% | none | beyond -33.5% |
| ff, 85 C, 0.715 V, 0.25 nH | none | beyond +42.4% | none | beyond -33.5% |
| ff, 85 C, 0.715 V, 0.5 nH | none | beyond +42.4% | none | beyond -33.5% |
| ff_slowpassives, 0 C, 0.585 V, 0 nH | none | beyond +47.4% | none | beyond -36.8% |
| ff_slowpassives, 0 C, 0.585 V, 0.25 nH | none | beyond +47.4% | none | beyond -36.8% |
| ff_slowpassives, 0 C, 0.585 V, 0.5 nH | none | beyond +47.4% | none | beyond -36.8% |
| ff_slowpassives, 0 C, 0.715 V, 0 nH | none | beyond +47.9% | none | beyond -37.4% |
| ff_slowpassives, 0 C, 0.715 V, 0.25 nH | none | beyond +47.9% | none | beyond -37.4% |
| ff_slowpassives, 0 C, 0.715 V, 0.5 nH | s11 | +46.0% | none | beyond -37.4% |
| ff_slowpassives, 85 C, 0.585 V, 0 nH | none | beyond +42.7% | none | beyond -33.8% |
| ff_slowpassives, 85 C, 0.585 V, 0.25 nH | none | beyond +42.7% | none | beyond -33.8% |
| ff_slowpassives, 85 C, 0.585 V, 0.5 nH | none | beyond +42.7% | none | beyond -33.8% |
| ff_slowpassives, 85 C, 0.715 V, 0 nH | none | beyond +43.1% | none | beyond -34.2% |
| ff_slowpassives, 85 C, 0.715 V, 0.25 nH | none | beyond +43.1% | none | beyond -34.2% |
| ff_slowpassives, 85 C, 0.715 V, 0.5 nH | none | beyond +43.1% | none | beyond -34.2% |
| sf, 0 C, 0.585 V, 0 nH | rails | +24.4% | none | beyond -36.7% |
| sf, 0 C, 0.585 V, 0.25 nH | rails | +24.4% | none | beyond -36.7% |
| sf, 0 C, 0.585 V, 0.5 nH | rails | +24.4% | none | beyond -36.7% |
| sf, 0 C, 0.715 V, 0 nH | none | beyond +48.2% | none | beyond -37.4% |
| sf, 0 C, 0.715 V, 0.25 nH | none | beyond +48.2% | none | beyond -37.4% |
| sf, 0 C, 0.715 V, 0.5 nH | none | beyond +48.2% | none | beyond -37.4% |
| sf, 85 C, 0.585 V, 0 nH | none | beyond +42.5% | none | beyond -33.7% |
| sf, 85 C, 0.585 V, 0.25 nH | none | beyond +42.5% | none | beyond -33.7% |
| sf, 85 C, 0.585 V, 0.5 nH | none | beyond +42.5% | none | beyond -33.7% |
| sf, 85 C, 0.715 V, 0 nH | none | beyond +43.3% | none | beyond -34.2% |
| sf, 85 C, 0.715 V, 0.25 nH | none | beyond +43.3% | none | beyond -34.2% |
| sf, 85 C, 0.715 V, 0.5 nH | none | beyond +43.3% | none | beyond -34.2% |
| fs, 0 C, 0.585 V, 0 nH | rails | +21.6% | none | beyond -36.2% |
| fs, 0 C, 0.585 V, 0.25 nH | rails | +21.6% | none | beyond -36.2% |
| fs, 0 C, 0.585 V, 0.5 nH | rails | +21.6% | none | beyond -36.2% |
| fs, 0 C, 0.715 V, 0 nH | none | beyond +47.2% | none | beyond -36.7% |
| fs, 0 C, 0.715 V, 0.25 nH | none | beyond +47.2% | none | beyond -36.7% |
| fs, 0 C, 0.715 V, 0.5 nH | none | beyond +47.2% | none | beyond -36.7% |
| fs, 85 C, 0.585 V, 0 nH | rails | +39.8% | none | beyond -33.2% |
| fs, 85 C, 0.585 V, 0.25 nH | rails | +39.8% | none | beyond -33.2% |
| fs, 85 C, 0.585 V, 0.5 nH | rails | +39.8% | none | beyond -33.2% |
| fs, 85 C, 0.715 V, 0 nH | none | beyond +42.4% | none | beyond -33.6% |
| fs, 85 C, 0.715 V, 0.25 nH | none | beyond +42.4% | none | beyond -33.6% |
| fs, 85 C, 0.715 V, 0.5 nH | none | beyond +42.4% | none | beyond -33.6% |

The mismatch samples are in sizing/runs/replica/spread_100, sizing/runs/replica/spread_50, sizing/runs/replica/spread_20, sizing/runs/replica/spread_10, sizing/runs/replica/spread_5 and the forced offsets in sizing/runs/replica/sweep_100, sizing/runs/replica/sweep_5.

### Attempts on the rows that are not met

Each attempt below is run with the per-finger netlist and the transistor bias at the 29 crossings of the result table at 0 nH (`make sizing`, runs build/sizing/runs/lna/circuit/ATTEMPT). The worst figure and where it falls are given.

| attempt | what was changed | S21 min (dB) | S11 max (dB) | NF max (dB) |
|---|---|---|---|---|
| ported | Table 1 inductances and the device study's devices at 0.8 mA | -7.86 (ff, 85 C, 0.585 V) | -6.69 (ss_fastpassives, 85 C, 0.585 V) | 11.62 (ff, 85 C, 0.585 V) |
| network | network search over four output networks, stack current and CS width | -5.01 (ff_slowpassives, 85 C, 0.585 V) | -9.25 (ss_fastpassives, 85 C, 0.585 V) | 10.00 (ff_slowpassives, 85 C, 0.585 V) |
| noise | noise-first search from the network design, the largest NF over tt and ss, 85 C as the cost | -3.84 (ff_slowpassives, 85 C, 0.585 V) | -9.95 (ss_fastpassives, 85 C, 0.585 V) | 9.70 (ff_slowpassives, 85 C, 0.585 V) |
| retune | retune from the noise-first design with C1 and Cin free, S11 and mu at 0 and 0.5 nH at four locked crossings in the cost | -4.79 (ff, 85 C, 0.585 V) | -9.36 (ss, 85 C, 0.585 V) | 10.26 (ff_slowpassives, 85 C, 0.585 V) |
| replica | the retune design with M1's current replica at 1/5, sized by forced offset against 3 sigma of mismatch | -4.74 (ff, 85 C, 0.585 V) | -9.43 (ss, 85 C, 0.585 V) | 10.21 (ff_slowpassives, 85 C, 0.585 V) |
| current | the chosen design at 1.00 mA, because no higher current holds its transistor bias at every crossing | -4.74 (ff, 85 C, 0.585 V) | -9.43 (ss, 85 C, 0.585 V) | 10.21 (ff_slowpassives, 85 C, 0.585 V) |

The current attempt raises the stack current of the chosen design from 1.00 mA in steps of 0.1 mA to 2.0 mA, with the transistor bias and its corner-tracking body generators, and keeps the largest current at which every gate and body stays on its rails, M1 carries its target within 5% and no body takes more than 2 uA at all 29 crossings (runs build/sizing/runs/lna/current):

| stack current (mA) | crossings where the bias holds |
|---|---|
| 1.00 | 28 of 29 |
| 1.10 | 28 of 29 |
| 1.20 | 27 of 29 |
| 1.30 | 26 of 29 |
| 1.40 | 25 of 29 |
| 1.50 | 25 of 29 |
| 1.60 | 25 of 29 |
| 1.70 | 23 of 29 |
| 1.80 | 23 of 29 |
| 1.90 | 21 of 29 |
| 2.00 | 22 of 29 |

No current above 1.00 mA holds the bias at every crossing, so the current attempt is the chosen design itself.

S21. At ss, 85 C, 0.585 V the least S21 is -4.46 dB at 7.10 GHz. The CS stage gives a voltage gain of 0.48, 0.52, 0.57 at 3.1, 6.85 and 10.6 GHz, and the CG stage with the interstage 2.45, 1.10, 1.15. S21 of 7 dB needs their product near 2.2 across the band with the input matched. The PMOS M2 carries the stack current at an fT near 6 GHz (the device study gives 5.6 to 6.4 GHz at 0.8 mA), so its gm over its gate capacitance cannot hold the CS gain across the band, and the CG stage cannot lift its gain far above the window that the S11 row leaves (the device study, 4.5 to 6.8 at low frequency) once M1's drain and M2's gate capacitance load d1. The best of the 6 attempts reaches -3.84 dB at its worst crossing.

NF. At ss, 85 C, 0.585 V the largest NF is 10.01 dB at 7.22 GHz, where M2 takes 63%, M1 takes 14%, source takes 10% of the output noise. The noise of M2 and of the load is referred to the input through the gain of the CG stage and the interstage, 1.10 at 6.85 GHz, so NF follows S21. The design of the noise-first search, whose cost is the largest NF, reaches 9.70 dB at its worst crossing with the per-finger netlist and the transistor bias, against 9.12 dB in its merged-finger search runs. The current attempt, at 1.00 mA, reaches 10.21 dB.

### Gain ceiling at the supply

The bound below is set by the devices alone, at ss, 85 C, 0.585 V, where every attempt has its least S21. Each device of the chosen design is driven at the largest gate-source voltage that the rails allow (0.585 V less 50 mV) and at the drain-source voltage of the chosen design's run there. Its forward body bias is swept from zero in 5 mV steps, and the largest bias at which the whole array still draws at most 2 uA of body current is taken (runs build/sizing/runs/ceiling). fT is read from h21 at 1 GHz.

| device | fingers | abs(vgs) (V) | abs(vds) (V) | forward bias (V) | body current (uA) | drain current (mA) | gm (mS) | Cgg (fF) | fT (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| M1 | 100 | 0.535 | 0.300 | 0.570 | 1.99 | 3.32 | 34.4 | 315 | 17.4 |
| M2 | 100 | 0.535 | 0.170 | 0.560 | 1.82 | 1.93 | 15.8 | 283 | 8.9 |

Both figures are upper bounds for the stack: M1's source sits above ground by the drop of Ls1, and at this drive M1 alone would carry 3.32 mA and M2 1.93 mA. M2's fT of 8.9 GHz gives the CS stage a current gain of 0.84 at 10.6 GHz. With the input matched, the CG stage passing all of the input current into M2's gate capacitance and all of M2's drain current delivered to the 50 ohm load, S21 is fT / f, -1.50 dB at 10.6 GHz, before any resonant gain of the interstage. Resonant gain at the top of the band is bought with a narrower band or a higher Q than the inductor model's 10, and M1's fT of 17.4 GHz leaves the CG stage no current gain to add. The s21 row (7 dB) and with it the nf row, whose largest share is M2's noise referred through this gain, are therefore out of reach in this topology at this supply. Neither limit changes, and both stay open with the best figure of the attempts above.

### Gain budget

The voltage gain of each stage at 3.1, 6.85 and 10.6 GHz: input is v(s1) over half the source voltage, CG is v(d1) / v(s1), interstage v(g2) / v(d1), CS v(d2) / v(g2) and output v(rfout) / v(d2). Equation (5) of the reference paper on forward body biasing (section 3.1) gives v(d2) / v(s1) from the device values at bias of the device study's runs (gmT1, ro1, gm2, Cgs2), with Lg2 as its series element and the 50 ohm load as Rout. It leaves out the drain capacitance of M1, Ld1 and Cc, so it is the gain of the interstage at its series resonance and not a bound on the band.

| crossing | GHz | input | CG | interstage | CS | output | CG to CS drain | equation (5) | S21 (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 3.10 | 1.04 | 2.11 | 1.18 | 0.54 | 0.95 | 1.35 | 3.11 | 2.44 |
| tt, 27 C, 0.65 V | 6.85 | 1.05 | 0.43 | 2.54 | 0.58 | 0.98 | 0.65 | 1.57 | -3.59 |
| tt, 27 C, 0.65 V | 10.60 | 1.26 | 2.54 | 0.45 | 0.62 | 0.98 | 0.72 | 1.03 | -1.07 |
| ss_fastpassives, 0 C, 0.585 V | 3.10 | 1.03 | 2.13 | 1.15 | 0.56 | 0.94 | 1.37 | 3.52 | 2.44 |
| ss_fastpassives, 0 C, 0.585 V | 6.85 | 1.03 | 0.43 | 2.67 | 0.59 | 0.97 | 0.68 | 1.78 | -3.25 |
| ss_fastpassives, 0 C, 0.585 V | 10.60 | 1.26 | 2.65 | 0.46 | 0.62 | 0.98 | 0.76 | 1.17 | -0.53 |
| ss, 85 C, 0.585 V | 3.10 | 1.04 | 2.07 | 1.18 | 0.48 | 0.95 | 1.17 | 2.74 | 1.28 |
| ss, 85 C, 0.585 V | 6.85 | 1.07 | 0.39 | 2.83 | 0.52 | 0.98 | 0.58 | 1.38 | -4.42 |
| ss, 85 C, 0.585 V | 10.60 | 1.27 | 2.41 | 0.48 | 0.57 | 0.98 | 0.65 | 0.91 | -1.83 |

### Noise budget

Share (%) of the output noise of each contributor at 3.1, 6.85 and 10.6 GHz, from ngspice's per-device noise with the source at 290 K. The inductor losses are the series resistances of the Q = 10 model, the gate feeds are RG1 and RG2, the body feeds Rb1 and Rb2, and the bias is every device of the bias block.

| crossing | contributor | 3.1 GHz | 6.85 GHz | 10.6 GHz |
|---|---|---|---|---|
| tt, 27 C, 0.65 V | M2 | 25.4 | 57.9 | 29.2 |
| tt, 27 C, 0.65 V | M1 | 20.8 | 14.8 | 27.8 |
| tt, 27 C, 0.65 V | source | 15.0 | 13.4 | 18.5 |
| tt, 27 C, 0.65 V | Ld1 loss | 17.0 | 2.6 | 1.7 |
| tt, 27 C, 0.65 V | Rc1 | 5.8 | 5.4 | 11.9 |
| tt, 27 C, 0.65 V | Lg2 loss | 6.9 | 0.5 | 6.2 |
| tt, 27 C, 0.65 V | Ls1 loss | 3.2 | 0.6 | 0.3 |
| tt, 27 C, 0.65 V | MIM substrate and plate loss | 1.8 | 1.5 | 2.5 |
| tt, 27 C, 0.65 V | Rd2 | 2.2 | 1.7 | 0.4 |
| tt, 27 C, 0.65 V | Ld2 loss | 1.3 | 1.0 | 0.2 |
| tt, 27 C, 0.65 V | bias | 0.6 | 0.4 | 1.2 |
| tt, 27 C, 0.65 V | noise figure (dB) | 8.25 | 8.72 | 7.33 |
| ss, 85 C, 0.585 V | M2 | 28.7 | 62.1 | 32.1 |
| ss, 85 C, 0.585 V | M1 | 20.5 | 13.8 | 27.7 |
| ss, 85 C, 0.585 V | Ld1 loss | 16.6 | 2.4 | 1.7 |
| ss, 85 C, 0.585 V | source | 11.9 | 10.1 | 14.7 |
| ss, 85 C, 0.585 V | Rc1 | 6.1 | 5.3 | 12.5 |
| ss, 85 C, 0.585 V | Lg2 loss | 6.6 | 0.5 | 6.5 |
| ss, 85 C, 0.585 V | Ls1 loss | 3.0 | 0.5 | 0.3 |
| ss, 85 C, 0.585 V | Rd2 | 2.8 | 2.0 | 0.4 |
| ss, 85 C, 0.585 V | MIM substrate and plate loss | 1.8 | 1.5 | 2.6 |
| ss, 85 C, 0.585 V | Ld2 loss | 1.5 | 1.1 | 0.3 |
| ss, 85 C, 0.585 V | bias | 0.5 | 0.4 | 1.1 |
| ss, 85 C, 0.585 V | noise figure (dB) | 9.26 | 9.94 | 8.33 |

The noise figure is cross-checked at ss, 85 C, 0.585 V by a second deck whose source resistor is noiseless, F = 1 + (output noise) / (4 k 290 K 50 ohm |G|^2): the two differ by at most 0.000 dB over the band (runs sizing/runs/lna/circuit/current/ss_85_585_585mv_circuit_lg0p and build/sizing/runs/lna/noise_check).

### Bias

M1's current is set by a replica of 20 fingers of M1 at 1/5 of its current, sized in the replica margin above, with an rppd source resistor of 61 ohm (5 times the DC resistance of Ls1) and its own 10 kOhm body feed from vb1. The body generators' replicas run at 1/100. An amplifier holds the replica's drain at M1's drain voltage (d1, sensed through 1 MOhm and 2 pF) and drives g1 through RG1. A second amplifier holds the midpoint at 0.5788 of vdd from an rhigh divider and drives g2 through RG2. The body generators put a replica of each device at its gate hold, and where that replica cannot carry its share of the reference, a one-sided drive of at most 1 uA raises the forward bias above a divider floor of 0.3 V at 0.65 V. The drive limit is the clamp: a body never takes more than 1 uA at any temperature. The amplifiers run in weak inversion with their pairs in p-wells on vb1 and their loads in n-wells on vb2, so that their thresholds follow the corner. ibias takes 10 uA into the pin from a PMOS mirror on vdd in every bench, and every bias current scales with it.

| crossing | M1 (mA) | error (%) | g1 (V) | g2 (V) | mid (V) | mid target (V) | mid error (mV) | b1 (V) | b2 (V) | M1 body (nA) | M2 well (nA) | pnpMPA collector (nA) | NPN at beta 10 (nA) | supply (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | 0.9886 | -1.1 | 0.473 | 0.165 | 0.374 | 0.376 | -1.8 | 0.312 | 0.350 | 0.00353 | 0.0938 | 0.00274 | 0.0353 | 1.236 |
| tt, 0 C, 0.585 V | 0.9706 | -2.9 | 0.496 | 0.076 | 0.333 | 0.339 | -5.8 | 0.281 | 0.315 | 0.00146 | 0.00241 | 0.00034 | 0.0146 | 1.214 |
| tt, 0 C, 0.715 V | 0.9955 | -0.4 | 0.484 | 0.221 | 0.413 | 0.414 | -0.7 | 0.343 | 0.385 | 0.000785 | 0.00964 | 0.000465 | 0.00785 | 1.245 |
| tt, 85 C, 0.585 V | 0.9876 | -1.2 | 0.441 | 0.127 | 0.336 | 0.339 | -2.5 | 0.281 | 0.334 | 0.187 | 2.72 | 2.8 | 1.87 | 1.236 |
| tt, 85 C, 0.715 V | 1.0077 | +0.8 | 0.426 | 0.270 | 0.416 | 0.414 | +1.8 | 0.343 | 0.426 | 1.05 | 7.45 | 2.91 | 10.5 | 1.261 |
| ss, 0 C, 0.585 V | 0.9798 | -2.0 | 0.519 | 0.058 | 0.329 | 0.339 | -9.6 | 0.521 | 0.029 | 0.216 | 2.73 | 0.677 | 2.16 | 1.223 |
| ss, 0 C, 0.715 V | 0.9979 | -0.2 | 0.543 | 0.145 | 0.411 | 0.414 | -3.3 | 0.343 | 0.385 | 0.000884 | 0.0089 | 0.000455 | 0.00884 | 1.244 |
| ss, 85 C, 0.585 V | 0.9876 | -1.2 | 0.505 | 0.067 | 0.327 | 0.339 | **-12.0** | 0.281 | 0.244 | 0.181 | 21.6 | 3.13 | 1.81 | 1.233 |
| ss, 85 C, 0.715 V | 1.0096 | +1.0 | 0.491 | 0.189 | 0.413 | 0.414 | -1.2 | 0.343 | 0.430 | 1.03 | 6.39 | 2.52 | 10.3 | 1.259 |
| ss_fastpassives, 0 C, 0.585 V | 0.9490 | **-5.1** | 0.521 | 0.057 | 0.329 | 0.339 | **-10.0** | 0.499 | 0.052 | 0.0987 | 1.22 | 0.327 | 0.987 | 1.193 |
| ss_fastpassives, 0 C, 0.715 V | 0.9679 | -3.2 | 0.541 | 0.148 | 0.411 | 0.414 | -3.3 | 0.343 | 0.385 | 0.000872 | 0.00887 | 0.000475 | 0.00872 | 1.215 |
| ss_fastpassives, 85 C, 0.585 V | 0.9598 | -4.0 | 0.502 | 0.069 | 0.327 | 0.339 | **-11.5** | 0.281 | 0.253 | 0.183 | 17.1 | 3.82 | 1.83 | 1.206 |
| ss_fastpassives, 85 C, 0.715 V | 0.9814 | -1.9 | 0.488 | 0.195 | 0.413 | 0.414 | -1.1 | 0.343 | 0.419 | 1.05 | 7.6 | 3.34 | 10.5 | 1.232 |
| ff, 0 C, 0.585 V | 0.9713 | -2.9 | 0.437 | 0.146 | 0.337 | 0.339 | -1.7 | 0.281 | 0.315 | 0.00143 | 0.00265 | 0.000343 | 0.0143 | 1.219 |
| ff, 0 C, 0.715 V | 0.9934 | -0.7 | 0.425 | 0.292 | 0.415 | 0.414 | +1.5 | 0.343 | 0.385 | 0.000669 | 0.0105 | 0.000476 | 0.00669 | 1.246 |
| ff, 85 C, 0.585 V | 0.9910 | -0.9 | 0.381 | 0.202 | 0.340 | 0.339 | +1.0 | 0.281 | 0.330 | 0.193 | 3.33 | 3.17 | 1.93 | 1.244 |
| ff, 85 C, 0.715 V | 1.0092 | +0.9 | 0.366 | 0.345 | 0.418 | 0.414 | +4.4 | 0.343 | 0.420 | 1.07 | 9.21 | 3.33 | 10.7 | 1.267 |
| ff_slowpassives, 0 C, 0.585 V | 1.0008 | +0.1 | 0.440 | 0.142 | 0.337 | 0.339 | -1.8 | 0.281 | 0.315 | 0.00144 | 0.00269 | 0.000337 | 0.0144 | 1.247 |
| ff_slowpassives, 0 C, 0.715 V | 1.0240 | +2.4 | 0.427 | 0.289 | 0.415 | 0.414 | +1.5 | 0.343 | 0.385 | 0.000682 | 0.0106 | 0.000455 | 0.00682 | 1.276 |
| ff_slowpassives, 85 C, 0.585 V | 1.0194 | +1.9 | 0.383 | 0.196 | 0.340 | 0.339 | +0.9 | 0.281 | 0.336 | 0.192 | 3.47 | 2.43 | 1.92 | 1.271 |
| ff_slowpassives, 85 C, 0.715 V | 1.0381 | +3.8 | 0.368 | 0.339 | 0.418 | 0.414 | +4.3 | 0.343 | 0.431 | 1.06 | 7.82 | 2.51 | 10.6 | 1.294 |
| sf, 0 C, 0.585 V | 0.9710 | -2.9 | 0.518 | 0.111 | 0.335 | 0.339 | -3.9 | 0.336 | 0.315 | 0.000312 | 0.00252 | 0.00034 | 0.00312 | 1.216 |
| sf, 0 C, 0.715 V | 0.9981 | -0.2 | 0.514 | 0.256 | 0.413 | 0.414 | -0.4 | 0.343 | 0.385 | 0.000837 | 0.01 | 0.000465 | 0.00837 | 1.248 |
| sf, 85 C, 0.585 V | 0.9884 | -1.2 | 0.472 | 0.163 | 0.337 | 0.339 | -1.5 | 0.281 | 0.336 | 0.184 | 2.8 | 2.8 | 1.84 | 1.237 |
| sf, 85 C, 0.715 V | 1.0097 | +1.0 | 0.459 | 0.306 | 0.416 | 0.414 | +2.2 | 0.343 | 0.428 | 1.04 | 7.57 | 2.91 | 10.4 | 1.263 |
| fs, 0 C, 0.585 V | 0.9745 | -2.5 | 0.467 | 0.069 | 0.332 | 0.339 | -6.3 | 0.281 | 0.158 | 0.00145 | 0.086 | 0.00367 | 0.0145 | 1.219 |
| fs, 0 C, 0.715 V | 0.9934 | -0.7 | 0.454 | 0.183 | 0.413 | 0.414 | -1.2 | 0.343 | 0.385 | 0.000729 | 0.00927 | 0.000465 | 0.00729 | 1.242 |
| fs, 85 C, 0.585 V | 0.9873 | -1.3 | 0.411 | 0.088 | 0.332 | 0.339 | -6.3 | 0.281 | 0.331 | 0.19 | 2.77 | 2.8 | 1.9 | 1.235 |
| fs, 85 C, 0.715 V | 1.0067 | +0.7 | 0.396 | 0.230 | 0.415 | 0.414 | +1.3 | 0.343 | 0.424 | 1.06 | 7.41 | 2.92 | 10.6 | 1.260 |

The pnpMPA is the kit's model placed on M2's well at the area and perimeter of M2's source diffusion. M1's vertical NPN has no kit model, so its collector current is estimated as an assumed beta of 10 times M1's body current.

| loop | crossing | low-frequency gain (dB) | unity gain (MHz) | phase margin (deg) | run |
|---|---|---|---|---|---|
| replica | tt, 27 C, 0.65 V | 55.3 | 4.249 | 56.6 | sizing/runs/lna/bias/loop/replica_voltage_tt_27_650 |
| replica | ss, 0 C, 0.585 V | 42.1 | 4.280 | 53.1 | sizing/runs/lna/bias/loop/replica_voltage_ss_0_585 |
| servo | tt, 27 C, 0.65 V | 51.6 | 0.226 | 68.0 | sizing/runs/lna/bias/loop/servo_voltage_tt_27_650 |
| servo | ss, 0 C, 0.585 V | 32.5 | 0.185 | 70.2 | sizing/runs/lna/bias/loop/servo_voltage_ss_0_585 |

The loop gain is Middlebrook's, from a voltage and a current injection at the amplifier's output ahead of the gate feed.

Start-up at ss, 0 C, 0.585 V with vdd and the reference ramped from zero in 10 us: the midpoint is within 1% of its final value after 20.1 us and M1's current after 21.9 us (run sizing/runs/lna/bias/startup_ss_0_585).

The clamp probe turns both body replicas off, so that each drive runs into its limit, at the hot fast crossings where a forward-biased well draws the most (runs build/sizing/runs/lna/bias/clamp):

| crossing | b1 (V) | b2 (V) | M1 body (uA) | M2 well (uA) | pnpMPA collector (uA) |
|---|---|---|---|---|---|
| ff, 85 C, 0.715 V | 0.540 | 0.307 | 0.513 | 0.086 | 0.011 |
| fs, 85 C, 0.715 V | 0.543 | 0.299 | 0.561 | 0.089 | 0.012 |

### Start-up and second states

A second bias state is looked for with slow ramps of vdd on the full bench (transistor bias, 0 nH). vdd rises from 0 to the crossing's supply in 5 ms, is held for 1 ms and falls to 0 in 5 ms. ibias starts to rise when vdd reaches 10% of its top and is in place at 20%, and on the way down it falls between the same two points. M1's current and g1, g2, mid, b1 and b2 are compared at 21 values of vdd from 0.9 to 1 of the supply. A difference of more than 1% of the design current in M1 or more than 10 mV on a net is a second state. The ramps are run again at half the rate. Where up and down agree at both rates, a change beyond the same limits means that the ramp is not quasi-static and that the absence of a second state is unknown. Inside the span where they differ, the jump off the fold moves with the rate, so that span is left out of the rate check.

| crossing | ramp (ms) | M1 up/down (uA) | largest node up/down (mV) | up and down differ (V) | change at half the rate | second state | run |
|---|---|---|---|---|---|---|---|
| ss, 0 C, 0.585 V | 5 | 344.96 at 0.5323 V | 255.48 (b2 at 0.5499 V) | 0.5265 to 0.5645 | 0.54 uA, 0.25 mV (b1) | **yes** | sizing/runs/startup/ramps/ss_0_585_5000us |
| ss, 0 C, 0.585 V | 10 | 344.86 at 0.5323 V | 254.96 (b2 at 0.5470 V) | 0.5294 to 0.5616 | 0.54 uA, 0.25 mV (b1) | **yes** | sizing/runs/startup/ramps/ss_0_585_10000us |
| ss_fastpassives, 0 C, 0.585 V | 5 | 272.65 at 0.5382 V | 236.39 (b2 at 0.5528 V) | 0.5353 to 0.5645 | 7.64 uA, 4.87 mV (b2) | **yes** | sizing/runs/startup/ramps/ss_fastpassives_0_585_5000us |
| ss_fastpassives, 0 C, 0.585 V | 10 | 271.35 at 0.5382 V | 235.86 (b2 at 0.5528 V) | 0.5382 to 0.5616 | 7.64 uA, 4.87 mV (b2) | **yes** | sizing/runs/startup/ramps/ss_fastpassives_0_585_10000us |
| ff, 85 C, 0.715 V | 5 | 0.68 at 0.6435 V | 0.48 (mid at 0.6435 V) | none | 0.17 uA, 0.12 mV (mid) | no | sizing/runs/startup/ramps/ff_85_715_5000us |
| ff, 85 C, 0.715 V | 10 | 0.34 at 0.6435 V | 0.24 (mid at 0.6435 V) | none | 0.17 uA, 0.12 mV (mid) | no | sizing/runs/startup/ramps/ff_85_715_10000us |

An operating point that fails or leaves the rails is solved again. A start-up transient of the same deck ramps vdd in 10 us, then ibias in 10 us, and runs to 300 us, solved with KLU (the op and the small-signal runs keep ngspice's default Sparse 1.3). Its end values are the op guesses of every net of the bench. The point is resolved when the transient has settled (every net within 1 mV and M1 within 0.1% of the design current over its last 100 us), the new op holds the rails and it lies within the ramp limits of the transient's end. An unresolved point is a failure of its bench.

No operating point was solved again.

#### Start-up path

The start-up path is tried on the chosen design and left out of it. A PMOS copy of the reference pulls a node (start_on) up with 0.5 uA, an NMOS of 8 fingers of 4 by 0.5 um on the midpoint's sense node (midf) holds it down in normal operation, and when the midpoint falls out of the range of the amplifiers on midf, start_on rises and two NMOS in series sink 0.5 uA from M2's well (vb2) through a copy of the reference, which forward-biases M2 further and lifts the midpoint. Its ramps and its operating point at every result crossing follow (runs build/sizing/runs/startup/ramps_start_path and build/sizing/runs/lna/start_path).

| crossing | ramp (ms) | M1 up/down (uA) | largest node up/down (mV) | up and down differ (V) | change at half the rate | second state | run |
|---|---|---|---|---|---|---|---|
| ss, 0 C, 0.585 V | 5 | 4.65 at 0.5382 V | 5.44 (mid at 0.5265 V) | none | 1.40 uA, 1.33 mV (mid) | no | sizing/runs/startup/ramps_start_path/ss_0_585_5000us |
| ss, 0 C, 0.585 V | 10 | 2.34 at 0.5353 V | 2.82 (mid at 0.5265 V) | none | 1.40 uA, 1.33 mV (mid) | no | sizing/runs/startup/ramps_start_path/ss_0_585_10000us |
| ss_fastpassives, 0 C, 0.585 V | 5 | 17.62 at 0.5265 V | 27.22 (mid at 0.5265 V) | 0.5265 to 0.5411 | 1.26 uA, 0.72 mV (b2) | **yes** | sizing/runs/startup/ramps_start_path/ss_fastpassives_0_585_5000us |
| ss_fastpassives, 0 C, 0.585 V | 10 | 12.02 at 0.5265 V | 18.56 (mid at 0.5265 V) | 0.5265 to 0.5265 | 1.26 uA, 0.72 mV (b2) | **yes** | sizing/runs/startup/ramps_start_path/ss_fastpassives_0_585_10000us |
| ff, 85 C, 0.715 V | 5 | 0.69 at 0.6435 V | 0.48 (mid at 0.6435 V) | none | 0.17 uA, 0.12 mV (mid) | no | sizing/runs/startup/ramps_start_path/ff_85_715_5000us |
| ff, 85 C, 0.715 V | 10 | 0.34 at 0.6435 V | 0.24 (mid at 0.6435 V) | none | 0.17 uA, 0.12 mV (mid) | no | sizing/runs/startup/ramps_start_path/ff_85_715_10000us |

The path's operating point against the chosen design's at 0 nH:

| crossing | M1 change (%) | largest node change (mV) | supply change (uA) | rail faults | run |
|---|---|---|---|---|---|
| tt, 27 C, 0.65 V | -0.000 | -0.06 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/tt_27_650_650mv_circuit_lg0p |
| tt, 0 C, 0.585 V | -0.000 | -0.02 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/tt_0_585_585mv_circuit_lg0p |
| tt, 0 C, 0.715 V | -0.000 | -0.02 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/tt_0_715_715mv_circuit_lg0p |
| tt, 85 C, 0.585 V | +0.001 | -0.35 (b2) | +0.52 | none | sizing/runs/lna/start_path/start_path/tt_85_585_585mv_circuit_lg0p |
| tt, 85 C, 0.715 V | +0.001 | -0.27 (b2) | +0.52 | none | sizing/runs/lna/start_path/start_path/tt_85_715_715mv_circuit_lg0p |
| ss, 0 C, 0.585 V | -0.000 | +0.00 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/ss_0_585_585mv_circuit_lg0p |
| ss, 0 C, 0.715 V | -0.000 | -0.01 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/ss_0_715_715mv_circuit_lg0p |
| ss, 85 C, 0.585 V | -0.000 | +0.00 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/ss_85_585_585mv_circuit_lg0p |
| ss, 85 C, 0.715 V | +0.000 | -0.09 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/ss_85_715_715mv_circuit_lg0p |
| ss_fastpassives, 0 C, 0.585 V | -0.000 | +0.00 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/ss_fastpassives_0_585_585mv_circuit_lg0p |
| ss_fastpassives, 0 C, 0.715 V | -0.000 | -0.00 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/ss_fastpassives_0_715_715mv_circuit_lg0p |
| ss_fastpassives, 85 C, 0.585 V | -0.000 | -0.00 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/ss_fastpassives_85_585_585mv_circuit_lg0p |
| ss_fastpassives, 85 C, 0.715 V | +0.000 | -0.05 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/ss_fastpassives_85_715_715mv_circuit_lg0p |
| ff, 0 C, 0.585 V | -0.000 | -0.05 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/ff_0_585_585mv_circuit_lg0p |
| ff, 0 C, 0.715 V | -0.000 | -0.05 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/ff_0_715_715mv_circuit_lg0p |
| ff, 85 C, 0.585 V | +0.002 | -0.75 (b2) | +0.54 | none | sizing/runs/lna/start_path/start_path/ff_85_585_585mv_circuit_lg0p |
| ff, 85 C, 0.715 V | +0.000 | -0.59 (b2) | +0.53 | none | sizing/runs/lna/start_path/start_path/ff_85_715_715mv_circuit_lg0p |
| ff_slowpassives, 0 C, 0.585 V | -0.000 | -0.08 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/ff_slowpassives_0_585_585mv_circuit_lg0p |
| ff_slowpassives, 0 C, 0.715 V | -0.000 | -0.08 (b2) | +0.52 | none | sizing/runs/lna/start_path/start_path/ff_slowpassives_0_715_715mv_circuit_lg0p |
| ff_slowpassives, 85 C, 0.585 V | +0.004 | -1.10 (b2) | +0.56 | none | sizing/runs/lna/start_path/start_path/ff_slowpassives_85_585_585mv_circuit_lg0p |
| ff_slowpassives, 85 C, 0.715 V | +0.003 | -0.86 (b2) | +0.56 | none | sizing/runs/lna/start_path/start_path/ff_slowpassives_85_715_715mv_circuit_lg0p |
| sf, 0 C, 0.585 V | -0.000 | -0.01 (b2) | +0.50 | none | sizing/runs/lna/start_path/start_path/sf_0_585_585mv_circuit_lg0p |
| sf, 0 C, 0.715 V | -0.000 | -0.01 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/sf_0_715_715mv_circuit_lg0p |
| sf, 85 C, 0.585 V | +0.001 | -0.20 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/sf_85_585_585mv_circuit_lg0p |
| sf, 85 C, 0.715 V | +0.000 | -0.14 (b2) | +0.52 | none | sizing/runs/lna/start_path/start_path/sf_85_715_715mv_circuit_lg0p |
| fs, 0 C, 0.585 V | -0.000 | +0.00 (mid) | +0.50 | none | sizing/runs/lna/start_path/start_path/fs_0_585_585mv_circuit_lg0p |
| fs, 0 C, 0.715 V | -0.000 | -0.03 (b2) | +0.51 | none | sizing/runs/lna/start_path/start_path/fs_0_715_715mv_circuit_lg0p |
| fs, 85 C, 0.585 V | +0.002 | -0.57 (b2) | +0.53 | none | sizing/runs/lna/start_path/start_path/fs_85_585_585mv_circuit_lg0p |
| fs, 85 C, 0.715 V | +0.000 | -0.46 (b2) | +0.52 | none | sizing/runs/lna/start_path/start_path/fs_85_715_715mv_circuit_lg0p |

### Stability

The least Rollett factor mu from 0.1 to 20 GHz, and where it falls, with a gate-loop inductance in series with C1's return, which extraction cannot give (runs build/sizing/runs/lna/circuit/chosen, whose names end in the inductance, lg0p, lg250p and lg500p). At the low end of the sweep the output sees only Cout, so S22 nears 1 and mu nears 1 / |S22| from above.

| crossing | 0 nH | 0.25 nH | 0.5 nH |
|---|---|---|---|
| tt, 27 C, 0.65 V | 1.040 at 0.1 GHz | 1.040 at 0.1 GHz | 1.040 at 0.1 GHz |
| tt, 0 C, 0.585 V | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz |
| tt, 0 C, 0.715 V | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz |
| tt, 85 C, 0.585 V | 1.040 at 0.1 GHz | 1.040 at 0.1 GHz | 1.040 at 0.1 GHz |
| tt, 85 C, 0.715 V | 1.041 at 0.1 GHz | 1.041 at 0.1 GHz | 1.041 at 0.1 GHz |
| ss, 0 C, 0.585 V | 1.046 at 0.1 GHz | 1.046 at 0.1 GHz | 1.046 at 0.1 GHz |
| ss, 0 C, 0.715 V | 1.047 at 0.1 GHz | 1.047 at 0.1 GHz | 1.047 at 0.1 GHz |
| ss, 85 C, 0.585 V | 1.049 at 0.1 GHz | 1.049 at 0.1 GHz | 1.049 at 0.1 GHz |
| ss, 85 C, 0.715 V | 1.050 at 0.1 GHz | 1.050 at 0.1 GHz | 1.050 at 0.1 GHz |
| ss_fastpassives, 0 C, 0.585 V | 1.031 at 0.1 GHz | 1.031 at 0.1 GHz | 1.031 at 0.1 GHz |
| ss_fastpassives, 0 C, 0.715 V | 1.032 at 0.1 GHz | 1.032 at 0.1 GHz | 1.032 at 0.1 GHz |
| ss_fastpassives, 85 C, 0.585 V | 1.034 at 0.1 GHz | 1.034 at 0.1 GHz | 1.034 at 0.1 GHz |
| ss_fastpassives, 85 C, 0.715 V | 1.034 at 0.1 GHz | 1.034 at 0.1 GHz | 1.034 at 0.1 GHz |
| ff, 0 C, 0.585 V | 1.031 at 0.1 GHz | 1.031 at 0.1 GHz | 1.031 at 0.1 GHz |
| ff, 0 C, 0.715 V | 1.031 at 0.1 GHz | 1.031 at 0.1 GHz | 1.031 at 0.1 GHz |
| ff, 85 C, 0.585 V | 1.033 at 0.1 GHz | 1.033 at 0.1 GHz | 1.033 at 0.1 GHz |
| ff, 85 C, 0.715 V | 1.033 at 0.1 GHz | 1.033 at 0.1 GHz | 1.033 at 0.1 GHz |
| ff_slowpassives, 0 C, 0.585 V | 1.046 at 0.1 GHz | 1.046 at 0.1 GHz | 1.046 at 0.1 GHz |
| ff_slowpassives, 0 C, 0.715 V | 1.046 at 0.1 GHz | 1.046 at 0.1 GHz | 1.046 at 0.1 GHz |
| ff_slowpassives, 85 C, 0.585 V | 1.048 at 0.1 GHz | 1.048 at 0.1 GHz | 1.048 at 0.1 GHz |
| ff_slowpassives, 85 C, 0.715 V | 1.049 at 0.1 GHz | 1.049 at 0.1 GHz | 1.049 at 0.1 GHz |
| sf, 0 C, 0.585 V | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz |
| sf, 0 C, 0.715 V | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz |
| sf, 85 C, 0.585 V | 1.040 at 0.1 GHz | 1.040 at 0.1 GHz | 1.040 at 0.1 GHz |
| sf, 85 C, 0.715 V | 1.041 at 0.1 GHz | 1.041 at 0.1 GHz | 1.041 at 0.1 GHz |
| fs, 0 C, 0.585 V | 1.038 at 0.1 GHz | 1.038 at 0.1 GHz | 1.038 at 0.1 GHz |
| fs, 0 C, 0.715 V | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz | 1.039 at 0.1 GHz |
| fs, 85 C, 0.585 V | 1.041 at 0.1 GHz | 1.041 at 0.1 GHz | 1.041 at 0.1 GHz |
| fs, 85 C, 0.715 V | 1.041 at 0.1 GHz | 1.041 at 0.1 GHz | 1.041 at 0.1 GHz |

### MIM capacitors

Every MIM is a bank of equal square cap_rfcmim units with the substrate pin on vss, and the bottom plate on the side of lower impedance. The bias block's capacitors are banks too, with the bottom plate on vss.

| capacitor | value (pF) | units | side (um) | area (um2) | bottom plate on |
|---|---|---|---|---|---|
| cin | 4.078 | 1 | 52.090 | 2713 | rfin |
| c1 | 1.152 | 1 | 27.660 | 765 | C1's return |
| cy | 8.000 | 1 | 72.975 | 5325 | vss |
| cc | 2.790 | 1 | 43.075 | 1855 | M2's gate side |
| cout | 3.686 | 1 | 49.520 | 2452 | the output side |

The side of lower impedance is found on the searched design at tt, 27 C, 0.65 V with a 1 A ac current into each side in turn (runs build/sizing/runs/lna/impedance), by the geometric mean over the three frequencies:

| capacitor | side | 3.1 GHz (ohm) | 6.85 GHz (ohm) | 10.6 GHz (ohm) | geometric mean (ohm) |
|---|---|---|---|---|---|
| cin | rfin | 21.7 | 26.4 | 31.6 | 26.3 |
| cin | s1 | 27.2 | 26.9 | 31.9 | 28.6 |
| cc | d1 | 137.0 | 26.5 | 197.9 | 89.6 |
| cc | g2a | 95.4 | 31.9 | 210.4 | 86.2 |
| cout | d2 | 45.2 | 37.3 | 30.7 | 37.3 |
| cout | rfout | 44.6 | 37.1 | 30.9 | 37.1 |

The RF capacitors take 13111 um2. With ideal capacitors of the same values the least S21 at tt, 27 C, 0.65 V is -3.71 dB against -3.63 dB with the bottom plates (runs sizing/runs/lna/ideal_mim/d0/tt_27_650_650mv_circuit_lg0p and sizing/runs/lna/circuit/current/tt_27_650_650mv_circuit_lg0p).


## Mismatch samples

The chosen design of cells/lna_cgcs/sizes.toml is run with 60 mismatch samples, seeds 1 to 60 by `.options seed=N`, at 3 crossings: tt, 27 C, 0.65 V, 0 nH with typical passives; ss_fastpassives, 0 C, 0.585 V, 0.5 nH with bcs passives; ss, 85 C, 0.585 V, 0 nH with wcs passives. Each sample loads the kit's mismatch sections of its corner (mos_tt_mismatch, res_typ_mismatch, cap_typ_mismatch and hbt_typ_mismatch at tt; mos_ss_mismatch, res_bcs_mismatch, cap_bcs_mismatch and hbt_bcs_mismatch at ss_fastpassives; mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch and hbt_wcs_mismatch at ss), and the nominal is the same bench on the corner's sections without mismatch. The samples confirm the 3-sigma margin of M1's current replica, and they are not its criterion. The M1 current error is taken against the nominal run at the same crossing.

The values that each sample drew are in drawn.toml of its run folder. A sample that breaks a held row (S11, mu, the rails, a body current or the supply) is kept in tests/cases/mismatch, named by crossing and row, with every drawn value set explicitly, and the table names it by that case. A sample without an operating point breaks every held row and is left out of the statistics only. S21 and NF are out of reach for this topology and are listed without a count.

### tt, 27 C, 0.65 V, 0 nH

| figure | nominal | mean | sigma | worst | worst sample | samples that break the row |
|---|---|---|---|---|---|---|
| M1 current error (%) | 0.00 | -0.46 | 2.56 | -5.93 | seed 46 | no limit |
| S11 max (dB) | -9.73 | -9.73 | 0.01 | -9.69 | seed 21 | 0 |
| S21 min (dB) | -3.63 | -3.68 | 0.15 | -3.97 | seed 46 | not held |
| NF max (dB) | 8.79 | 8.82 | 0.08 | 8.97 | seed 18 | not held |
| mu min | 1.040 | 1.040 | 0.000 | 1.039 | seed 6 | 0 |
| supply (mA) | 1.24 | 1.23 | 0.03 | 1.30 | seed 6 | 0 |
| largest body current (uA) | 0.0001 | 0.0001 | 0.0000 | 0.0001 | seed 49 | 0 |
| g1 shift (mV) | 0.00 | -0.83 | 2.02 | -5.46 | seed 46 | no limit |
| b1 shift (mV) | 0.00 | 0.13 | 1.26 | 3.66 | seed 57 | no limit |

Of 60 samples, 0 put a gate within 0.05 V of a rail or a body outside the rails, 0 have no operating point, and 0 keep an operating point off the rails after a re-solve from a start-up transient. A sample of either of the last two kinds breaks every held row; one without an operating point is left out of the statistics, and one left off the rails is in them. The nominal run breaks these held rows: none. The runs are in build/sizing/runs/mismatch/tt_27_650.

### ss_fastpassives, 0 C, 0.585 V, 0.5 nH

| figure | nominal | mean | sigma | worst | worst sample | samples that break the row |
|---|---|---|---|---|---|---|
| M1 current error (%) | 0.00 | -0.54 | 2.75 | -6.46 | seed 46 | no limit |
| S11 max (dB) | -10.38 | -10.36 | 0.05 | -10.25 | ss_fastpassives_0_585_s11_mu_rails_ibody_idd_unresolved_2 | 4 |
| S21 min (dB) | -3.88 | -3.94 | 0.11 | -4.15 | seed 39 | not held |
| NF max (dB) | 8.98 | 9.02 | 0.07 | 9.16 | seed 39 | not held |
| mu min | 1.031 | 1.031 | 0.000 | 1.030 | seed 6 | 4 |
| supply (mA) | 1.19 | 1.19 | 0.03 | 1.26 | seed 6 | 4 |
| largest body current (uA) | 0.0012 | 0.0012 | 0.0001 | 0.0014 | seed 50 | 4 |
| g1 shift (mV) | 0.00 | 1.97 | 6.80 | 17.90 | ss_fastpassives_0_585_s11_mu_rails_ibody_idd_unresolved_2 | no limit |
| b1 shift (mV) | 0.00 | -18.24 | 41.58 | -126.94 | ss_fastpassives_0_585_s11_mu_rails_ibody_idd_unresolved_2 | no limit |

Of 60 samples, 4 put a gate within 0.05 V of a rail or a body outside the rails, 0 have no operating point, and 4 keep an operating point off the rails after a re-solve from a start-up transient. A sample of either of the last two kinds breaks every held row; one without an operating point is left out of the statistics, and one left off the rails is in them. The nominal run breaks these held rows: none. The runs are in build/sizing/runs/mismatch/ss_fastpassives_0_585.

Operating points solved again from the end of a start-up transient:

| bench | first result | start-up end, M1 (mA) | re-solved | resolved | runs |
|---|---|---|---|---|---|
| ss_fastpassives, 0 C, 0.585 V, seed 3 | g1 at 0.5375 V is outside 0.05 V of the rails | 0.9536 | M1 0.9536 mA, g1 at 0.5375 V is outside 0.05 V of the rails | **no** | sizing/runs/mismatch/ss_fastpassives_0_585/ss_fastpassives_0_585_585mv_circuit_lg500p_seed3, sizing/runs/mismatch/resolve/ss_fastpassives_0_585_585mv_circuit_lg500p_seed3 |
| ss_fastpassives, 0 C, 0.585 V, seed 8 | g1 at 0.5387 V is outside 0.05 V of the rails | 0.9498 | M1 0.9498 mA, g1 at 0.5387 V is outside 0.05 V of the rails | **no** | sizing/runs/mismatch/ss_fastpassives_0_585/ss_fastpassives_0_585_585mv_circuit_lg500p_seed8, sizing/runs/mismatch/resolve/ss_fastpassives_0_585_585mv_circuit_lg500p_seed8 |
| ss_fastpassives, 0 C, 0.585 V, seed 18 | no operating point (ngspice did not finish) | 0.9017 | M1 0.9017 mA, on the rails | yes | sizing/runs/mismatch/ss_fastpassives_0_585/ss_fastpassives_0_585_585mv_circuit_lg500p_seed18, sizing/runs/mismatch/resolve/ss_fastpassives_0_585_585mv_circuit_lg500p_seed18 |
| ss_fastpassives, 0 C, 0.585 V, seed 30 | g1 at 0.5378 V is outside 0.05 V of the rails | 0.9424 | M1 0.9424 mA, g1 at 0.5378 V is outside 0.05 V of the rails | **no** | sizing/runs/mismatch/ss_fastpassives_0_585/ss_fastpassives_0_585_585mv_circuit_lg500p_seed30, sizing/runs/mismatch/resolve/ss_fastpassives_0_585_585mv_circuit_lg500p_seed30 |
| ss_fastpassives, 0 C, 0.585 V, seed 52 | g2 at 0.0500 V is outside 0.05 V of the rails | 0.9819 | M1 0.9819 mA, g2 at 0.0500 V is outside 0.05 V of the rails | **no** | sizing/runs/mismatch/ss_fastpassives_0_585/ss_fastpassives_0_585_585mv_circuit_lg500p_seed52, sizing/runs/mismatch/resolve/ss_fastpassives_0_585_585mv_circuit_lg500p_seed52 |

### ss, 85 C, 0.585 V, 0 nH

| figure | nominal | mean | sigma | worst | worst sample | samples that break the row |
|---|---|---|---|---|---|---|
| M1 current error (%) | 0.00 | -0.38 | 2.37 | -5.45 | seed 42 | no limit |
| S11 max (dB) | -9.43 | -9.43 | 0.02 | -9.39 | seed 42 | 0 |
| S21 min (dB) | -4.46 | -4.50 | 0.14 | -4.75 | seed 18 | not held |
| NF max (dB) | 10.01 | 10.04 | 0.08 | 10.19 | seed 18 | not held |
| mu min | 1.049 | 1.049 | 0.001 | 1.048 | seed 6 | 0 |
| supply (mA) | 1.23 | 1.23 | 0.02 | 1.29 | seed 6 | 0 |
| largest body current (uA) | 0.0216 | 0.0227 | 0.0063 | 0.0363 | seed 12 | 0 |
| g1 shift (mV) | 0.00 | -0.89 | 2.09 | -6.62 | seed 49 | no limit |
| b1 shift (mV) | 0.00 | 1.03 | 7.32 | 56.14 | seed 49 | no limit |

Of 60 samples, 0 put a gate within 0.05 V of a rail or a body outside the rails, 0 have no operating point, and 0 keep an operating point off the rails after a re-solve from a start-up transient. A sample of either of the last two kinds breaks every held row; one without an operating point is left out of the statistics, and one left off the rails is in them. The nominal run breaks these held rows: none. The runs are in build/sizing/runs/mismatch/ss_85_585.

Operating points solved again from the end of a start-up transient:

| bench | first result | start-up end, M1 (mA) | re-solved | resolved | runs |
|---|---|---|---|---|---|
| ss, 85 C, 0.585 V, seed 34 | no operating point (ngspice did not finish) | 1.0092 | M1 1.0092 mA, on the rails | yes | sizing/runs/mismatch/ss_85_585/ss_85_585_585mv_circuit_lg0p_seed34, sizing/runs/mismatch/resolve/ss_85_585_585mv_circuit_lg0p_seed34 |
| ss, 85 C, 0.585 V, seed 51 | no operating point (ngspice did not finish) | 0.9781 | M1 0.9781 mA, on the rails | yes | sizing/runs/mismatch/ss_85_585/ss_85_585_585mv_circuit_lg0p_seed51, sizing/runs/mismatch/resolve/ss_85_585_585mv_circuit_lg0p_seed51 |
