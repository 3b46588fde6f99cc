# gm/ID tables

The UluTrimRef devices are sized from gm/ID tables of the four SKY130 core devices (sky130_fd_pr__nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt). The tables are extracted from ngspice DC sweeps at the tt corner and are stored as CSV files in `gmid/tables/`. The plot `gmid/gmid.png` shows gm/ID against current density for the four devices at W = 4 um, L = 2 um.

## Regenerating the tables

Run the generator from the repository root:

```
python3 -m gmid.sweep
```

It writes one deck per device and length into a temporary folder, runs ngspice on two processes at a time and replaces every table and the plot. A full run takes about 35 s with ngspice-45. A failed ngspice run, a missing vector or an unreadable result stops it with an error and a non-zero exit. To try a change, you can sweep L = 2 um only with `python3 -m gmid.sweep --quick --out /tmp/gmid`, which leaves the stored tables untouched. The arithmetic and parsing are tested without ngspice by `python3 -m pytest -q tests/test_gmid.py`.

## Devices and bias

| Device | W (um) | L (um) |
|---|---|---|
| nfet_01v8 | 0.42, 0.6, 1, 4 | 0.5, 1, 2, 4, 8 |
| nfet_01v8_lvt | 0.42, 0.6, 1, 4 | 0.5, 1, 2, 4, 8 |
| pfet_01v8 | 4 | 0.5, 1, 2, 4, 8 |
| pfet_01v8_lvt | 4 | 0.35, 0.5, 1, 2, 4, 8 |

Every device has nf = 1 and 0.29 um of source and drain diffusion (ad = as = 0.29 W). Source and bulk are grounded. VGS is swept from 0 to 1.8 V in 10 mV steps at VDS = 0.3, 0.9 and 1.5 V, at -40, 27 and 125 C. The pfet is driven with negative gate and drain voltages, and every pfet value in the tables is a magnitude. The kit has no pfet_01v8_lvt model below L = 0.35 um and no nfet_01v8_lvt model below W = 0.42 um.

gm/ID is the slope of ln ID against VGS, so it includes the drop across the source and drain sheet resistance. Where gm/ID is above 10 1/V the generator checks it against the model gm to within 2 %. In strong inversion the model gm is higher than the terminal value, by up to 10 % for pfet_01v8_lvt at L = 0.35 um and VDS = 0.3 V. gds is the model value at the internal nodes. The current density is ID/(W/L) with the drawn W and L.

## Tables

| File | Contents |
|---|---|
| `nfet_01v8.csv` and one file for each other device | ID, ID/(W/L), gm/ID, gds/ID, gm/gds, model Vth and Vdsat against VGS at VDS = 0.9 V, for every W, L and temperature, on a 20 mV grid |
| `gds.csv` | ID, gds/ID and gm/gds at VDS = 0.3, 0.9 and 1.5 V on a 0.1 V grid |
| `one_microamp.csv` | VGS, ID/(W/L), gm/ID and gm/gds at ID = 1 uA and VDS = 0.9 V |
| `temperature.csv` | Vth and VGS at 1 uA at the three temperatures, their slopes, and the 0 K intercept of VGS at 1 uA |

The temperature table gives two thresholds. `vth` is the model threshold at VDS = 0.9 V. `vth_extrapolated` is the VGS at which the tangent to sqrt(ID) at its steepest point reaches zero current. VGS at 1 uA is measured on a separate diode-connected device (VDS = VGS) driven by an ideal 1 uA source. Each slope is a least-squares line through the three temperatures, and the 0 K intercept is that line evaluated at 0 K. Note that VGS(T) is slightly curved, so the intercept depends on the temperature points.

## Main results

Diode-connected devices at 1 uA, W = 4 um and L = 2 um:

| Device | VGS at -40 C (V) | VGS at 27 C (V) | VGS at 125 C (V) | Slope (mV/K) | Peak gm/ID at 27 C (1/V) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.646 | 0.599 | 0.534 | -0.68 | 26.8 |
| nfet_01v8_lvt | 0.530 | 0.486 | 0.430 | -0.60 | 31.4 |
| pfet_01v8 | 1.214 | 1.115 | 0.966 | -1.51 | 31.4 |
| pfet_01v8_lvt | 0.688 | 0.580 | 0.424 | -1.60 | 27.1 |

pfet_01v8 needs about 1.1 V of VSG at 1 uA, so pfet_01v8_lvt is the PMOS for low-voltage branches.

Saturated devices at ID = 1 uA, VDS = 0.9 V and 27 C:

| Device | W (um) | L (um) | VGS (V) | ID/(W/L) (A) | gm/ID (1/V) |
|---|---|---|---|---|---|
| nfet_01v8 | 4 | 4 | 0.620 | 1.0e-6 | 17.3 |
| nfet_01v8 | 0.42 | 4 | 0.846 | 9.5e-6 | 6.2 |
| nfet_01v8_lvt | 4 | 1 | 0.469 | 2.5e-7 | 21.6 |
| pfet_01v8_lvt | 4 | 2 | 0.578 | 5.0e-7 | 10.8 |

VGS of a diode-connected nfet_01v8 at 1 uA with L = 4 um, extrapolated to 0 K:

| W (um) | VGS at 27 C (V) | Slope (mV/K) | 0 K intercept (V) |
|---|---|---|---|
| 0.42 | 0.8461 | -0.177 | 0.89996 |
| 0.6 | 0.8009 | -0.253 | 0.87786 |
| 1 | 0.7409 | -0.356 | 0.84932 |
| 4 | 0.6207 | -0.570 | 0.79358 |

The narrow devices have a much higher threshold and a smaller temperature slope at 1 uA. The W = 0.42 um device extrapolates to 0.900 V at 0 K.
