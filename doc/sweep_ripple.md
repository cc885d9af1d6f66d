# Supply ripple over long frames

<!-- written by model/sweep_ripple.py (make sweep-ripple); do not edit by hand -->

The model drives VDDA with a 20 mV peak sine and reads 1000 consecutive frames of 16 pixels at each frequency. The coupling of each placement comes from the model bench's supply run at that corner, on the extracted amplifier with nominal devices (run ci13), so mismatch, which the supply row's samples include, is not in these figures. A point fails when its worst pixel error passes 1 mV, the specification's limit for a 20 mV step. The single-ended columns give the error of OUTP alone, before the twin subtraction.

The kernel counts VDDA movement from the end of the signal sample onwards. Movement before the signal sample shifts a lit pixel's read in proportion to its charge and is not in it, so these figures understate the error of a lit frame.

## tt

The table below gives the error at tt; 0 of 17 frequencies fail.

| Frequency | rms, mV | Worst, mV | Single-ended rms, mV | Single-ended worst, mV | Result |
|-----------|---------|-----------|----------------------|------------------------|--------|
| 1 kHz | 0.0000 | 0.0000 | 0.002 | 0.004 | pass |
| 1.78 kHz | 0.0000 | 0.0000 | 0.004 | 0.008 | pass |
| 3.16 kHz | 0.0000 | 0.0001 | 0.007 | 0.014 | pass |
| 5.62 kHz | 0.0001 | 0.0001 | 0.012 | 0.024 | pass |
| 10 kHz | 0.0001 | 0.0002 | 0.022 | 0.043 | pass |
| 17.8 kHz | 0.0002 | 0.0004 | 0.038 | 0.076 | pass |
| 31.6 kHz | 0.0004 | 0.0008 | 0.068 | 0.135 | pass |
| 56.2 kHz | 0.0006 | 0.0014 | 0.121 | 0.240 | pass |
| 100 kHz | 0.0011 | 0.0025 | 0.214 | 0.424 | pass |
| 178 kHz | 0.0020 | 0.0043 | 0.375 | 0.738 | pass |
| 316 kHz | 0.0035 | 0.0074 | 0.635 | 1.227 | pass |
| 562 kHz | 0.0057 | 0.0118 | 0.968 | 1.737 | pass |
| 1 MHz | 0.0078 | 0.0138 | 1.065 | 1.750 | pass |
| 1.78 MHz | 0.0074 | 0.0157 | 1.004 | 1.835 | pass |
| 3.16 MHz | 0.0100 | 0.0191 | 1.050 | 1.908 | pass |
| 5.62 MHz | 0.0180 | 0.0267 | 1.205 | 1.874 | pass |
| 10 MHz | 0.0163 | 0.0274 | 1.245 | 2.232 | pass |

## slow_cold

The table below gives the error at slow_cold; 0 of 17 frequencies fail.

| Frequency | rms, mV | Worst, mV | Single-ended rms, mV | Single-ended worst, mV | Result |
|-----------|---------|-----------|----------------------|------------------------|--------|
| 1 kHz | 0.0000 | 0.0000 | 0.002 | 0.004 | pass |
| 1.78 kHz | 0.0000 | 0.0000 | 0.003 | 0.006 | pass |
| 3.16 kHz | 0.0000 | 0.0000 | 0.006 | 0.011 | pass |
| 5.62 kHz | 0.0000 | 0.0000 | 0.010 | 0.020 | pass |
| 10 kHz | 0.0000 | 0.0000 | 0.018 | 0.035 | pass |
| 17.8 kHz | 0.0000 | 0.0001 | 0.033 | 0.063 | pass |
| 31.6 kHz | 0.0001 | 0.0001 | 0.058 | 0.112 | pass |
| 56.2 kHz | 0.0002 | 0.0002 | 0.103 | 0.199 | pass |
| 100 kHz | 0.0003 | 0.0004 | 0.182 | 0.351 | pass |
| 178 kHz | 0.0005 | 0.0008 | 0.319 | 0.610 | pass |
| 316 kHz | 0.0009 | 0.0013 | 0.540 | 1.009 | pass |
| 562 kHz | 0.0014 | 0.0021 | 0.820 | 1.398 | pass |
| 1 MHz | 0.0023 | 0.0034 | 0.905 | 1.525 | pass |
| 1.78 MHz | 0.0040 | 0.0059 | 1.031 | 1.841 | pass |
| 3.16 MHz | 0.0069 | 0.0099 | 1.288 | 2.258 | pass |
| 5.62 MHz | 0.0107 | 0.0152 | 1.346 | 2.077 | pass |
| 10 MHz | 0.0093 | 0.0133 | 1.193 | 2.084 | pass |

## fast_hot

The table below gives the error at fast_hot; 0 of 17 frequencies fail.

| Frequency | rms, mV | Worst, mV | Single-ended rms, mV | Single-ended worst, mV | Result |
|-----------|---------|-----------|----------------------|------------------------|--------|
| 1 kHz | 0.0000 | 0.0000 | 0.003 | 0.005 | pass |
| 1.78 kHz | 0.0000 | 0.0000 | 0.005 | 0.009 | pass |
| 3.16 kHz | 0.0000 | 0.0001 | 0.008 | 0.016 | pass |
| 5.62 kHz | 0.0000 | 0.0001 | 0.014 | 0.029 | pass |
| 10 kHz | 0.0001 | 0.0002 | 0.025 | 0.051 | pass |
| 17.8 kHz | 0.0002 | 0.0003 | 0.045 | 0.091 | pass |
| 31.6 kHz | 0.0003 | 0.0005 | 0.080 | 0.162 | pass |
| 56.2 kHz | 0.0005 | 0.0009 | 0.142 | 0.288 | pass |
| 100 kHz | 0.0009 | 0.0017 | 0.251 | 0.508 | pass |
| 178 kHz | 0.0015 | 0.0029 | 0.441 | 0.886 | pass |
| 316 kHz | 0.0026 | 0.0048 | 0.749 | 1.480 | pass |
| 562 kHz | 0.0040 | 0.0067 | 1.151 | 2.134 | pass |
| 1 MHz | 0.0045 | 0.0076 | 1.292 | 2.148 | pass |
| 1.78 MHz | 0.0055 | 0.0097 | 1.099 | 1.952 | pass |
| 3.16 MHz | 0.0077 | 0.0124 | 0.993 | 1.655 | pass |
| 5.62 MHz | 0.0081 | 0.0123 | 1.245 | 1.885 | pass |
| 10 MHz | 0.0051 | 0.0097 | 1.345 | 2.396 | pass |
