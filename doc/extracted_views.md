# Extracted views

The filter's benches simulate each drawn biquad as Magic extracts it, with its one-finger devices merged back
into the schematic's multi-finger devices (`make views`, scripts/merge_fingers.py). Magic's own netlist, with
one device a finger, is the other reading of the same layout. The kit's lv model divides its gate fringe
capacitance by ng, so one device of ng fingers carries the fringe of one finger, while ng one-finger devices
carry ng times as much. Which view is nearer silicon is not settled by the kit, so CI signs off on the merged
view, and `make views-record` runs the response, function and stability benches on both at the four corners
and writes the table below. The design keeps every binding row on both views.

<!-- figures: written by scripts/views_record.py from two signoff sim runs -->
From make views-record at 21afafb, both views at the four corners, with the per-finger stability bench at ff_cold run again alone at beb83ac (the same sources, the bench's time-out raised from 30 to 60 minutes) after it ran past 30 minutes.

| bench | figure | corner | merged view | Magic's per-finger view | per-finger less merged |
|---|---|---|---|---|---|
| response | trim_code | tt | 4 | 4 | +0 |
| response | trim_code | ss_hot | 1 | 1 | +0 |
| response | trim_code | ss_cold | 1 | 1 | +0 |
| response | trim_code | ff_cold | 7 | 7 | +0 |
| response | bq1_f0_read | tt | 244.98 MHz | 243.5 MHz | -1.48 MHz |
| response | bq1_f0_read | ss_hot | 252.18 MHz | 250.28 MHz | -1.9 MHz |
| response | bq1_f0_read | ss_cold | 252.18 MHz | 250.28 MHz | -1.9 MHz |
| response | bq1_f0_read | ff_cold | 253.51 MHz | 251.9 MHz | -1.61 MHz |
| response | f3db | tt | 242.49 MHz | 250 MHz | +7.51 MHz |
| response | f3db | ss_hot | 244.1 MHz | 251.51 MHz | +7.41 MHz |
| response | f3db | ss_cold | 262.02 MHz | 269.31 MHz | +7.29 MHz |
| response | f3db | ff_cold | 255.43 MHz | 263 MHz | +7.57 MHz |
| response | rejection | tt | 36.26 dB | 36.08 dB | -0.18 dB |
| response | rejection | ss_hot | 36.39 dB | 36.4 dB | +0.01 dB |
| response | rejection | ss_cold | 34.21 dB | 33.99 dB | -0.22 dB |
| response | rejection | ff_cold | 33.74 dB | 33.54 dB | -0.2 dB |
| response | ripple | tt | 0.548 dB | 0.744 dB | +0.196 dB |
| response | ripple | ss_hot | 0.421 dB | 1.013 dB | +0.592 dB |
| response | ripple | ss_cold | 0.92 dB | 2.068 dB | +1.15 dB |
| response | ripple | ff_cold | 0.306 dB | 0.873 dB | +0.567 dB |
| response | noise | tt | 266.8 uVrms | 263.3 uVrms | -3.5 uVrms |
| response | noise | ss_hot | 304.4 uVrms | 299.6 uVrms | -4.8 uVrms |
| response | noise | ss_cold | 234.5 uVrms | 230.6 uVrms | -3.9 uVrms |
| response | noise | ff_cold | 231.9 uVrms | 229.2 uVrms | -2.7 uVrms |
| response | gbw_min | tt | 2.898 GHz | 2.715 GHz | -0.183 GHz |
| response | gbw_min | ss_hot | 2.298 GHz | 2.176 GHz | -0.122 GHz |
| response | gbw_min | ss_cold | 2.456 GHz | 2.298 GHz | -0.158 GHz |
| response | gbw_min | ff_cold | 3.248 GHz | 3.017 GHz | -0.231 GHz |
| function | rejection | tt | 36.42 dB | 36.33 dB | -0.09 dB |
| function | rejection | ss_hot | 36.57 dB | 36.69 dB | +0.12 dB |
| function | rejection | ss_cold | 34.47 dB | 34.38 dB | -0.09 dB |
| function | rejection | ff_cold | 33.91 dB | 33.79 dB | -0.12 dB |
| stability | pm_diff | tt | 54.37 deg | 57.03 deg | +2.66 deg |
| stability | pm_diff | ss_hot | 58.91 deg | 61.67 deg | +2.76 deg |
| stability | pm_diff | ss_cold | 55.43 deg | 57.87 deg | +2.44 deg |
| stability | pm_diff | ff_cold | 54.81 deg | 56.83 deg | +2.02 deg |
| stability | pm_cm | tt | 81.57 deg | 75.34 deg | -6.23 deg |
| stability | pm_cm | ss_hot | 94.26 deg | 89.8 deg | -4.46 deg |
| stability | pm_cm | ss_cold | 85.8 deg | 79.73 deg | -6.07 deg |
| stability | pm_cm | ff_cold | 76.41 deg | 69.36 deg | -7.05 deg |
<!-- end of figures -->
