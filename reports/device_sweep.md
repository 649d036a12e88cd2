Written by `agedlib devsweep --report` on commit d148f87, from the device sweeps that it ran at `tt` with the trap table stress/traps.toml.

# Device sweep of the BTI shift

Each device type is placed as the reference inverter's own device and aged along the library's path, its duty cycle and type into the shift and the resulting `dvt` and `fuo` into the aged device wrapper. Its gate is swept at a drain voltage of 50 mV twice. The threshold shift is measured by maximum-transconductance extrapolation with `fuo` forced to 1, and the mobility factor as the ratio of aged to fresh drain current 200 mV below the fresh threshold with `dvt` forced to 0. The set values are computed from the trap rows of the type placed, q / Cox * (dN_IT + dN_OT) and 1 / (1 + alpha * dN_IT). The trap table is illustrative (illustrative defaults of agedlib, power law of exponent 1/6).

| figure | value | limit |
|---|---|---|
| rows (type and duty cycle) | 22 | |
| rows beyond a limit | 0 | 0 |
| worst threshold error | +0.214 mV (pmos at 1.0) | 1 mV |
| worst mobility error | +0.0014 % (pmos at 1.0) | 0.5 % |

## Threshold error

Measured less set threshold shift, both types, in mV.

```
   [-inf, -1) mV |                                          0
   [-1, -0.5) mV |                                          0
[-0.5, -0.25) mV |                                          0
   [-0.25, 0) mV | ###############                          6
    [0, 0.25) mV | ######################################## 16
  [0.25, 0.5) mV |                                          0
     [0.5, 1) mV |                                          0
     [1, inf) mV |                                          0
```

## Mobility error

Measured less set mobility factor, in percent of the set factor.

```
 [-inf, -0.5) % |                                          0
[-0.5, -0.25) % |                                          0
[-0.25, -0.1) % |                                          0
    [-0.1, 0) % |                                          0
     [0, 0.1) % | ######################################## 22
  [0.1, 0.25) % |                                          0
  [0.25, 0.5) % |                                          0
   [0.5, inf) % |                                          0
```

## Rows

| type | duty cycle | set shift (mV) | measured (mV) | error (mV) | set mobility | measured | error (%) |
|---|---|---|---|---|---|---|---|
| nmos | 0.0 | 0.000 | 0.000 | +0.000 | 1.00000 | 1.00000 | +0.0000 |
| nmos | 0.1 | 14.164 | 14.164 | +0.000 | 0.98709 | 0.98709 | +0.0003 |
| nmos | 0.2 | 15.899 | 15.899 | +0.000 | 0.98553 | 0.98553 | +0.0004 |
| nmos | 0.3 | 17.010 | 17.010 | -0.000 | 0.98453 | 0.98454 | +0.0004 |
| nmos | 0.4 | 17.846 | 17.846 | +0.000 | 0.98379 | 0.98379 | +0.0004 |
| nmos | 0.5 | 18.522 | 18.522 | -0.000 | 0.98318 | 0.98319 | +0.0004 |
| nmos | 0.6 | 19.093 | 19.093 | -0.000 | 0.98267 | 0.98268 | +0.0005 |
| nmos | 0.7 | 19.590 | 19.590 | -0.000 | 0.98223 | 0.98223 | +0.0005 |
| nmos | 0.8 | 20.031 | 20.031 | -0.000 | 0.98184 | 0.98184 | +0.0005 |
| nmos | 0.9 | 20.428 | 20.428 | +0.000 | 0.98148 | 0.98149 | +0.0005 |
| nmos | 1.0 | 20.790 | 20.790 | -0.000 | 0.98116 | 0.98117 | +0.0005 |
| pmos | 0.0 | 0.000 | 0.000 | +0.000 | 1.00000 | 1.00000 | +0.0000 |
| pmos | 0.1 | 34.257 | 34.403 | +0.146 | 0.96528 | 0.96529 | +0.0010 |
| pmos | 0.2 | 38.452 | 38.616 | +0.164 | 0.96119 | 0.96120 | +0.0011 |
| pmos | 0.3 | 41.140 | 41.316 | +0.175 | 0.95859 | 0.95860 | +0.0012 |
| pmos | 0.4 | 43.161 | 43.345 | +0.184 | 0.95664 | 0.95665 | +0.0012 |
| pmos | 0.5 | 44.796 | 44.987 | +0.190 | 0.95507 | 0.95509 | +0.0013 |
| pmos | 0.6 | 46.178 | 46.375 | +0.197 | 0.95375 | 0.95376 | +0.0013 |
| pmos | 0.7 | 47.380 | 47.582 | +0.202 | 0.95261 | 0.95262 | +0.0013 |
| pmos | 0.8 | 48.447 | 48.653 | +0.206 | 0.95159 | 0.95160 | +0.0013 |
| pmos | 0.9 | 49.407 | 49.618 | +0.211 | 0.95068 | 0.95069 | +0.0014 |
| pmos | 1.0 | 50.282 | 50.496 | +0.214 | 0.94985 | 0.94986 | +0.0014 |
