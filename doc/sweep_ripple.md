# Supply ripple over long frames

<!-- written by model/sweep_ripple.py (make sweep-ripple); do not edit by hand -->

The model drives VDDA with a 20 mV peak sine and reads 1000 consecutive frames of 16 pixels at each frequency. The coupling of each placement comes from the model bench's supply run at that corner, on the extracted amplifier (run ci8). A point fails when its worst pixel error passes 1 mV, the specification's limit for a 20 mV step. The single-ended columns give the error of OUTP alone, before the twin subtraction.

## tt

The table below gives the error at tt; 0 of 17 frequencies fail.

| Frequency | rms, mV | Worst, mV | Single-ended rms, mV | Single-ended worst, mV | Result |
|-----------|---------|-----------|----------------------|------------------------|--------|
| 1 kHz | 0.0003 | 0.0006 | 0.002 | 0.003 | pass |
| 1.78 kHz | 0.0005 | 0.0010 | 0.003 | 0.005 | pass |
| 3.16 kHz | 0.0008 | 0.0018 | 0.005 | 0.008 | pass |
| 5.62 kHz | 0.0015 | 0.0032 | 0.009 | 0.015 | pass |
| 10 kHz | 0.0027 | 0.0057 | 0.015 | 0.027 | pass |
| 17.8 kHz | 0.0047 | 0.0102 | 0.027 | 0.047 | pass |
| 31.6 kHz | 0.0084 | 0.0181 | 0.049 | 0.084 | pass |
| 56.2 kHz | 0.0149 | 0.0321 | 0.087 | 0.149 | pass |
| 100 kHz | 0.0264 | 0.0568 | 0.153 | 0.263 | pass |
| 178 kHz | 0.0466 | 0.0999 | 0.269 | 0.457 | pass |
| 316 kHz | 0.0806 | 0.1709 | 0.460 | 0.756 | pass |
| 562 kHz | 0.1312 | 0.2675 | 0.726 | 1.091 | pass |
| 1 MHz | 0.1747 | 0.3073 | 0.988 | 1.564 | pass |
| 1.78 MHz | 0.1582 | 0.3350 | 1.582 | 2.464 | pass |
| 3.16 MHz | 0.1864 | 0.3714 | 2.364 | 3.601 | pass |
| 5.62 MHz | 0.2294 | 0.3515 | 2.450 | 3.561 | pass |
| 10 MHz | 0.1574 | 0.2854 | 1.092 | 1.716 | pass |

## slow_cold

The table below gives the error at slow_cold; 0 of 17 frequencies fail.

| Frequency | rms, mV | Worst, mV | Single-ended rms, mV | Single-ended worst, mV | Result |
|-----------|---------|-----------|----------------------|------------------------|--------|
| 1 kHz | 0.0002 | 0.0004 | 0.001 | 0.002 | pass |
| 1.78 kHz | 0.0004 | 0.0008 | 0.002 | 0.004 | pass |
| 3.16 kHz | 0.0007 | 0.0014 | 0.004 | 0.007 | pass |
| 5.62 kHz | 0.0012 | 0.0025 | 0.007 | 0.012 | pass |
| 10 kHz | 0.0021 | 0.0045 | 0.013 | 0.021 | pass |
| 17.8 kHz | 0.0037 | 0.0080 | 0.023 | 0.038 | pass |
| 31.6 kHz | 0.0066 | 0.0142 | 0.042 | 0.067 | pass |
| 56.2 kHz | 0.0117 | 0.0252 | 0.074 | 0.120 | pass |
| 100 kHz | 0.0208 | 0.0447 | 0.131 | 0.212 | pass |
| 178 kHz | 0.0367 | 0.0785 | 0.231 | 0.369 | pass |
| 316 kHz | 0.0634 | 0.1341 | 0.398 | 0.620 | pass |
| 562 kHz | 0.1028 | 0.2092 | 0.651 | 0.955 | pass |
| 1 MHz | 0.1357 | 0.2387 | 0.981 | 1.488 | pass |
| 1.78 MHz | 0.1213 | 0.2575 | 1.635 | 2.447 | pass |
| 3.16 MHz | 0.1420 | 0.2836 | 2.484 | 3.664 | pass |
| 5.62 MHz | 0.1914 | 0.2904 | 2.586 | 3.712 | pass |
| 10 MHz | 0.1284 | 0.2385 | 1.061 | 1.541 | pass |

## fast_hot

The table below gives the error at fast_hot; 0 of 17 frequencies fail.

| Frequency | rms, mV | Worst, mV | Single-ended rms, mV | Single-ended worst, mV | Result |
|-----------|---------|-----------|----------------------|------------------------|--------|
| 1 kHz | 0.0003 | 0.0005 | 0.001 | 0.001 | pass |
| 1.78 kHz | 0.0004 | 0.0010 | 0.002 | 0.003 | pass |
| 3.16 kHz | 0.0008 | 0.0017 | 0.003 | 0.004 | pass |
| 5.62 kHz | 0.0014 | 0.0031 | 0.005 | 0.008 | pass |
| 10 kHz | 0.0025 | 0.0054 | 0.009 | 0.014 | pass |
| 17.8 kHz | 0.0045 | 0.0097 | 0.017 | 0.025 | pass |
| 31.6 kHz | 0.0079 | 0.0172 | 0.030 | 0.045 | pass |
| 56.2 kHz | 0.0141 | 0.0306 | 0.053 | 0.080 | pass |
| 100 kHz | 0.0250 | 0.0542 | 0.094 | 0.142 | pass |
| 178 kHz | 0.0441 | 0.0954 | 0.168 | 0.253 | pass |
| 316 kHz | 0.0767 | 0.1639 | 0.303 | 0.449 | pass |
| 562 kHz | 0.1264 | 0.2602 | 0.558 | 0.803 | pass |
| 1 MHz | 0.1736 | 0.3055 | 1.031 | 1.519 | pass |
| 1.78 MHz | 0.1641 | 0.3457 | 1.755 | 2.539 | pass |
| 3.16 MHz | 0.2021 | 0.3961 | 2.717 | 3.900 | pass |
| 5.62 MHz | 0.2244 | 0.3481 | 2.884 | 4.097 | pass |
| 10 MHz | 0.1553 | 0.2954 | 0.929 | 1.352 | pass |
