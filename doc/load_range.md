# Output load range

These records were made by `make record-load` on commit e073e9f, with the drawn integrator1 extracted in node 1 and the schematics of the other levels and cells, as in CI. Each row is one corner and one load on each output (the next stage's capacitance per side, 1 pF in every other testbench). The trim bench sweeps all 32 codes and gives the trimmed code, its cutoff, attenuation at 60 MHz and passband peaking, the trim span and the largest step. The shift is the cutoff at the code trimmed with 1 pF, against the 1 pF cutoff at that code, so it is how far a part trimmed with 1 pF moves with this load. The CMFB bench gives the worst phase margin of the five loops and of CMFB5 alone, each over codes 0, 31 and the trimmed code, and the largest node common-mode error from VCM. It was run at 0.8 and 1.2 pF only.

| Corner | Load (pF) | Code | Cutoff (MHz) | Shift at the 1 pF code (%) | Attenuation at 60 MHz (dB) | Peaking (dB) | Trim span (%) | Largest step (%) | CMFB phase margin (deg) | CMFB5 phase margin (deg) | Common-mode error (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | 0.8 | 16 | 20.065 | -0.74 | 45.3 | 0.000 | 30.71 | 2.59 | 68.9 | 68.9 | 1.39 |
| typical | 1 | 15 | 20.044 | +0.00 | 46.9 | 0.010 | 30.71 | 2.57 | not run | not run | not run |
| typical | 1.2 | 15 | 20.163 | +0.59 | 47.7 | 0.008 | 30.71 | 2.61 | 69.6 | 69.6 | 1.39 |
| slow | 0.8 | 27 | 19.891 | -0.72 | 44.8 | 0.000 | 30.25 | 2.55 | 69.8 | 69.8 | 0.91 |
| slow | 1 | 27 | 20.035 | +0.00 | 45.5 | 0.000 | 30.23 | 2.51 | not run | not run | not run |
| slow | 1.2 | 27 | 20.154 | +0.59 | 46.2 | 0.000 | 30.21 | 2.47 | 70.4 | 70.4 | 0.91 |
| fast | 0.8 | 4 | 19.846 | -0.77 | 47.4 | 0.023 | 30.86 | 2.61 | 64.2 | 67.5 | 1.91 |
| fast | 1 | 4 | 20.001 | +0.00 | 48.2 | 0.024 | 30.87 | 2.63 | not run | not run | not run |
| fast | 1.2 | 4 | 20.110 | +0.54 | 49.0 | 0.022 | 30.89 | 2.69 | 64.2 | 68.2 | 1.91 |
| slow_cold | 0.8 | 25 | 20.087 | -0.78 | 44.2 | 0.000 | 30.90 | 2.56 | 70.6 | 70.6 | 0.69 |
| slow_cold | 1 | 24 | 19.786 | +0.00 | 45.9 | 0.000 | 30.91 | 2.62 | not run | not run | not run |
| slow_cold | 1.2 | 24 | 19.929 | +0.72 | 46.6 | 0.000 | 30.92 | 2.59 | 71.2 | 71.2 | 0.69 |
| slow_smallcap | 0.8 | 17 | 20.027 | -0.68 | 46.5 | 0.000 | 30.24 | 2.49 | 66.8 | 66.8 | 0.91 |
| slow_smallcap | 1 | 17 | 20.164 | +0.00 | 47.3 | 0.000 | 30.22 | 2.42 | not run | not run | not run |
| slow_smallcap | 1.2 | 16 | 19.927 | +0.56 | 48.8 | 0.000 | 30.21 | 2.50 | 66.8 | 67.7 | 0.91 |

Every run gave its figures.
