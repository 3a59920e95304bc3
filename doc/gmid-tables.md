# gm/ID tables

The devices of the sense path are sized from gm/ID tables of the four 1.8 V devices of sky130A. Each table is a set of ngspice DC sweeps of one 5 um wide finger with its junction areas (ad = as = 1.45 um², pd = ps = 10.58 um), and every current and capacitance is given per um of width. The operating-point values (gm, gds, Vth and the BSIM4 capacitances) come from the device inside the kit's subcircuit, so they are intrinsic values. Because of the source and drain resistance, the terminal gm of nfet_01v8_lvt at L = 0.5 um and gm/ID = 12 is about 0.6 % below the intrinsic value.

## Building the tables

You build the tables with:

```
python3 scripts/gmid.py build --plot
```

The command writes one model header per corner from `$PDK_ROOT/sky130A/libs.tech/combined`, runs `ngspice -b` with one thread in its own folder under `build/gmid/runs/`, and writes `build/gmid/CORNER/DEVICE_L.csv` and `build/gmid/summary.md`. With `--plot` it also writes `doc/plots/gmid_tt.png`. The 36 runs take about 5 s with the default of two in parallel (`--jobs`). Other corners can be given with `--corners` (tt, ss_cold, ff_hot, sf_cold, fs_hot). The build stops with an error when ngspice or a model file is missing, a run fails, or an output is missing or can't be parsed.

| Sweep | Values |
|---|---|
| devices and L (um) | nfet_01v8, nfet_01v8_lvt and pfet_01v8 at 0.15, 0.5 and 1.0, pfet_01v8_lvt at 0.35, 0.5 and 1.0 |
| \|VGS\| | 0 to 1.8 V in 25 mV steps |
| \|VDS\| | 0.1 and 0.9 V |
| \|VSB\| | 0 and 0.3 V |
| corners | tt (27 C), ss_cold (-40 C), sf_cold (-40 C) by default |

## Table columns

PMOS voltages are magnitudes, so both polarities read the same way.

| Column | Unit | Definition |
|---|---|---|
| vds_v, vsb_v, vgs_v | V | applied bias |
| gm_id_per_v | 1/V | gm / ID |
| id_w_ua_per_um | uA/um | ID / W |
| gm_gds | | intrinsic gain gm / gds |
| ft_ghz | GHz | gm / (2 pi Cgg) |
| vth_v | V | BSIM4 threshold at this bias |
| cgg_w_ff_per_um | fF/um | intrinsic cgg plus the gate-source, gate-drain and gate-bulk overlap |
| cgs_w_ff_per_um | fF/um | -cgs plus the gate-source overlap |
| cgd_w_ff_per_um | fF/um | -cgd plus the gate-drain overlap |

## Lookup

A netlist comment can cite a row printed by the query command:

```
python3 scripts/gmid.py query --device nfet_01v8_lvt --length 0.5 --gm-id 12 --corner tt
```

The `--vds` and `--vsb` options select another swept bias. From Python, `lookup(corner, device, length, gm_over_id, vds=0.9, vsb=0)` returns the same row as a dictionary keyed by the column names. VGS and the capacitances are interpolated linearly in gm/ID, and ID/W on a log scale. The lookup uses only the branch on which gm/ID falls steadily from its last peak up to VGS = 1.8 V, and it raises an error for a gm/ID outside that branch.

## Sizing values

These values are at |VDS| = 0.9 V and VSB = 0.

| Device | L (um) | Corner | gm/ID (1/V) | \|VGS\| (V) | ID/W (uA/um) | gm/gds |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt | 0.5 | tt | 10 / 12 / 15 | 0.691 / 0.653 / 0.606 | 9.65 / 6.35 / 3.38 | 81.5 / 87.8 / 92.5 |
| nfet_01v8_lvt | 0.5 | ss_cold | 10 / 12 / 15 | 0.769 / 0.733 / 0.691 | 13.2 / 8.94 / 5.11 | 80.4 / 86.2 / 91.3 |
| nfet_01v8_lvt | 0.5 | sf_cold | 10 / 12 / 15 | 0.709 / 0.673 / 0.631 | 13.7 / 9.25 / 5.28 | 79.6 / 85.5 / 90.6 |
| pfet_01v8_lvt | 0.5 | tt | 10 / 12 / 15 | 0.537 / 0.477 / 0.388 | 1.43 / 0.738 / 0.225 | 25.4 / 25.5 / 25.0 |
| pfet_01v8_lvt | 0.5 | ss_cold | 10 / 12 / 15 | 0.799 / 0.751 / 0.686 | 2.64 / 1.56 / 0.649 | 26.6 / 27.3 / 27.2 |
| pfet_01v8_lvt | 0.5 | sf_cold | 10 / 12 / 15 | 0.857 / 0.810 / 0.745 | 2.88 / 1.71 / 0.719 | 25.3 / 26.1 / 26.3 |
| pfet_01v8_lvt | 1.0 | tt | 10 / 12 / 15 | 0.604 / 0.547 / 0.466 | 0.743 / 0.397 / 0.134 | 65.1 / 63.4 / 57.1 |
| pfet_01v8_lvt | 1.0 | ss_cold | 10 / 12 / 15 | 0.848 / 0.800 / 0.741 | 1.34 / 0.797 / 0.361 | 66.8 / 66.9 / 64.1 |
| pfet_01v8_lvt | 1.0 | sf_cold | 10 / 12 / 15 | 0.907 / 0.860 / 0.802 | 1.46 / 0.874 / 0.400 | 64.7 / 64.9 / 62.5 |

## Model behaviour to watch

The pfet_01v8 model has a second gm/ID hump in weak inversion. At L = 0.15 um its strong-inversion branch peaks at 15.3 /V at tt and at 19.6 to 19.7 /V at the cold corners, so gm/ID values above those peaks are not in the tables.

The pfet_01v8_lvt model carries almost no overlap capacitance (cgso = cgdo = 2e-11 F/m), so its Cgd/W is about 0.02 fF/um against 0.25 fF/um for nfet_01v8_lvt. A Miller term computed from these tables for an lvt PMOS is therefore small, and it will grow once the layout adds its own coupling.

At the cold corners the lvt devices need much more gate voltage than at tt. At gm/ID = 12 the |VGS| of pfet_01v8_lvt at L = 0.5 um plus the VGS of nfet_01v8_lvt at L = 0.5 um is 1.48 V at sf_cold and ss_cold, which leaves about 0.14 V for a tail device on a 1.62 V supply. Biasing both nearer gm/ID = 15 brings the sum to about 1.38 V.
