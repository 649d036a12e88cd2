Written by `agedlib stress-report` on commit d148f87, from the operating-point decks that it ran at `tt` (under build/stress/tt/).

# Device stress at signal probability 0.5

Every input of each cell has a signal probability of 0.5, independent of the others, and a three-state output that a vector disables is held at 0 and at 1 by a source, with a bus-high probability of 0.5. A device is stressed in a vector when its gate to channel voltage in its conducting direction, read from the DC operating point at `tt` (1.2 V, 25 C), exceeds half the supply (0.6 V). Its duty cycle is the summed probability of the vectors that stress it. The switch-level duty cycle counts the vectors where the gate is on and a channel net is at the device's own rail.

| figure | value |
|---|---|
| supply | 1.2 V |
| temperature | 25 C |
| stress limit, gate to channel | 0.6 V |
| cells | 8 |
| devices | 52 (26 nMOS, 26 pMOS) |
| device readings (device, vector and bus value) | 308 |
| readings where the switch-level rule disagrees | 1 |
| readings within 0.12 V of the limit | 0 |
| devices whose duty cycle differs from the switch-level one | 1 |

## Disagreements with the switch-level rule

| cell | device | type | vector | gate (V) | drain (V) | source (V) | gate to channel (V) | operating point | switch level | probability |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nor3_2 | XP1 | pMOS | A=1 B=0 C=1 | 0.0000 | 1.1035 | 1.1035 | 1.1035 | stressed | unstressed | 0.125 |

## Readings near the limit

No reading lies within 0.12 V (a tenth of the supply) of the limit. The closest is XP1 of sg13g2_nor3_2 at A=1 B=0 C=0, 0.2135 V from gate to channel, a margin of 0.3865 V (limit minus reading).

## Duty cycles by device type

Devices by duty cycle, in bins closed below and open above, the last closed at 1.

nMOS, 26 devices:

```
  [0, 0.1) |                                          0
[0.1, 0.2) |                                          0
[0.2, 0.3) | ####                                     2
[0.3, 0.4) | ########                                 4
[0.4, 0.5) |                                          0
[0.5, 0.6) | ######################################## 20
[0.6, 0.7) |                                          0
[0.7, 0.8) |                                          0
[0.8, 0.9) |                                          0
  [0.9, 1] |                                          0
```

pMOS, 26 devices:

```
  [0, 0.1) |                                          0
[0.1, 0.2) | ##                                       1
[0.2, 0.3) | ####                                     2
[0.3, 0.4) | ###########                              5
[0.4, 0.5) |                                          0
[0.5, 0.6) | ######################################## 18
[0.6, 0.7) |                                          0
[0.7, 0.8) |                                          0
[0.8, 0.9) |                                          0
  [0.9, 1] |                                          0
```

## Devices

### sg13g2_a21oi_1

Deck `sg13g2_a21oi_1.sp`.

| device | type | gate | channel | duty cycle | switch-level | stressed in |
|---|---|---|---|---|---|---|
| XN0 | nMOS | B1 | Y VSS | 0.5 | 0.5 | A1=0 A2=0 B1=1; A1=0 A2=1 B1=1; A1=1 A2=0 B1=1; A1=1 A2=1 B1=1 |
| XN2 | nMOS | A2 | net1 VSS | 0.5 | 0.5 | A1=0 A2=1 B1=0; A1=0 A2=1 B1=1; A1=1 A2=1 B1=0; A1=1 A2=1 B1=1 |
| XN1 | nMOS | A1 | Y net1 | 0.375 | 0.375 | A1=1 A2=0 B1=1; A1=1 A2=1 B1=0; A1=1 A2=1 B1=1 |
| XP2 | pMOS | B1 | Y net2 | 0.375 | 0.375 | A1=0 A2=0 B1=0; A1=0 A2=1 B1=0; A1=1 A2=0 B1=0 |
| XP1 | pMOS | A2 | net2 VDD | 0.5 | 0.5 | A1=0 A2=0 B1=0; A1=0 A2=0 B1=1; A1=1 A2=0 B1=0; A1=1 A2=0 B1=1 |
| XP0 | pMOS | A1 | net2 VDD | 0.5 | 0.5 | A1=0 A2=0 B1=0; A1=0 A2=0 B1=1; A1=0 A2=1 B1=0; A1=0 A2=1 B1=1 |

### sg13g2_mux2_1

Deck `sg13g2_mux2_1.sp`.

| device | type | gate | channel | duty cycle | switch-level | stressed in |
|---|---|---|---|---|---|---|
| XP1 | pMOS | S | net4 VDD | 0.5 | 0.5 | A0=0 A1=0 S=0; A0=0 A1=1 S=0; A0=1 A1=0 S=0; A0=1 A1=1 S=0 |
| XP5 | pMOS | net6 | X VDD | 0.5 | 0.5 | A0=0 A1=1 S=1; A0=1 A1=0 S=0; A0=1 A1=1 S=0; A0=1 A1=1 S=1 |
| XP4 | pMOS | A1 | net6 net5 | 0.375 | 0.375 | A0=0 A1=0 S=0; A0=0 A1=0 S=1; A0=1 A1=0 S=1 |
| XP0 | pMOS | S | Sb VDD | 0.5 | 0.5 | A0=0 A1=0 S=0; A0=0 A1=1 S=0; A0=1 A1=0 S=0; A0=1 A1=1 S=0 |
| XP3 | pMOS | Sb | net5 VDD | 0.5 | 0.5 | A0=0 A1=0 S=1; A0=0 A1=1 S=1; A0=1 A1=0 S=1; A0=1 A1=1 S=1 |
| XP2 | pMOS | A0 | net6 net4 | 0.375 | 0.375 | A0=0 A1=0 S=0; A0=0 A1=0 S=1; A0=0 A1=1 S=0 |
| XN4 | nMOS | S | net3 VSS | 0.5 | 0.5 | A0=0 A1=0 S=1; A0=0 A1=1 S=1; A0=1 A1=0 S=1; A0=1 A1=1 S=1 |
| XN2 | nMOS | Sb | net1 VSS | 0.5 | 0.5 | A0=0 A1=0 S=0; A0=0 A1=1 S=0; A0=1 A1=0 S=0; A0=1 A1=1 S=0 |
| XN5 | nMOS | net6 | X VSS | 0.5 | 0.5 | A0=0 A1=0 S=0; A0=0 A1=0 S=1; A0=0 A1=1 S=0; A0=1 A1=0 S=1 |
| XN0 | nMOS | S | Sb VSS | 0.5 | 0.5 | A0=0 A1=0 S=1; A0=0 A1=1 S=1; A0=1 A1=0 S=1; A0=1 A1=1 S=1 |
| XN3 | nMOS | A1 | net6 net3 | 0.375 | 0.375 | A0=0 A1=1 S=1; A0=1 A1=1 S=0; A0=1 A1=1 S=1 |
| XN1 | nMOS | A0 | net6 net1 | 0.375 | 0.375 | A0=1 A1=0 S=0; A0=1 A1=1 S=0; A0=1 A1=1 S=1 |

### sg13g2_xnor2_1

Deck `sg13g2_xnor2_1.sp`.

| device | type | gate | channel | duty cycle | switch-level | stressed in |
|---|---|---|---|---|---|---|
| XP4 | pMOS | net1 | Y VDD | 0.25 | 0.25 | A=1 B=1 |
| XP3 | pMOS | B | Y net4 | 0.25 | 0.25 | A=0 B=0 |
| XP2 | pMOS | A | net4 VDD | 0.5 | 0.5 | A=0 B=0; A=0 B=1 |
| XP1 | pMOS | B | net1 VDD | 0.5 | 0.5 | A=0 B=0; A=1 B=0 |
| XP0 | pMOS | A | net1 VDD | 0.5 | 0.5 | A=0 B=0; A=0 B=1 |
| XN3 | nMOS | net1 | Y net3 | 0.5 | 0.5 | A=0 B=1; A=1 B=0 |
| XN1 | nMOS | A | net2 VSS | 0.5 | 0.5 | A=1 B=0; A=1 B=1 |
| XN0 | nMOS | B | net1 net2 | 0.25 | 0.25 | A=1 B=1 |
| XN4 | nMOS | B | net3 VSS | 0.5 | 0.5 | A=0 B=1; A=1 B=1 |
| XN2 | nMOS | A | net3 VSS | 0.5 | 0.5 | A=1 B=0; A=1 B=1 |

### sg13g2_nor3_2

Deck `sg13g2_nor3_2.sp`.

| device | type | gate | channel | duty cycle | switch-level | stressed in |
|---|---|---|---|---|---|---|
| XP2 | pMOS | C | Y net2 | 0.125 | 0.125 | A=0 B=0 C=0 |
| XP1 | pMOS | B | net2 net3 | 0.375 | 0.25 | A=0 B=0 C=0; A=0 B=0 C=1; A=1 B=0 C=1 |
| XP0 | pMOS | A | net3 VDD | 0.5 | 0.5 | A=0 B=0 C=0; A=0 B=0 C=1; A=0 B=1 C=0; A=0 B=1 C=1 |
| XN0 | nMOS | A | Y VSS | 0.5 | 0.5 | A=1 B=0 C=0; A=1 B=0 C=1; A=1 B=1 C=0; A=1 B=1 C=1 |
| XN1 | nMOS | B | Y VSS | 0.5 | 0.5 | A=0 B=1 C=0; A=0 B=1 C=1; A=1 B=1 C=0; A=1 B=1 C=1 |
| XN2 | nMOS | C | Y VSS | 0.5 | 0.5 | A=0 B=0 C=1; A=0 B=1 C=1; A=1 B=0 C=1; A=1 B=1 C=1 |

### sg13g2_ebufn_2

Deck `sg13g2_ebufn_2.sp`.

| device | type | gate | channel | duty cycle | switch-level | stressed in |
|---|---|---|---|---|---|---|
| XN3 | nMOS | net3 | net4 VSS | 0.5 | 0.5 | A=0 TE_B=0; A=1 TE_B=0 |
| XN2 | nMOS | net1 | Z net4 | 0.375 | 0.375 | A=0 TE_B=0; A=0 TE_B=1 held Z=0 |
| XN1 | nMOS | TE_B | net3 VSS | 0.5 | 0.5 | A=0 TE_B=1 held Z=0; A=0 TE_B=1 held Z=1; A=1 TE_B=1 held Z=0; A=1 TE_B=1 held Z=1 |
| XN0 | nMOS | A | net1 VSS | 0.5 | 0.5 | A=1 TE_B=0; A=1 TE_B=1 held Z=0; A=1 TE_B=1 held Z=1 |
| XP2 | pMOS | TE_B | net2 VDD | 0.5 | 0.5 | A=0 TE_B=0; A=1 TE_B=0 |
| XP3 | pMOS | net1 | Z net2 | 0.375 | 0.375 | A=1 TE_B=0; A=1 TE_B=1 held Z=1 |
| XP1 | pMOS | TE_B | net3 VDD | 0.5 | 0.5 | A=0 TE_B=0; A=1 TE_B=0 |
| XP0 | pMOS | A | net1 VDD | 0.5 | 0.5 | A=0 TE_B=0; A=0 TE_B=1 held Z=0; A=0 TE_B=1 held Z=1 |

### sg13g2_buf_8

Deck `sg13g2_buf_8.sp`.

| device | type | gate | channel | duty cycle | switch-level | stressed in |
|---|---|---|---|---|---|---|
| XN0 | nMOS | A | net1 VSS | 0.5 | 0.5 | A=1 |
| XN1 | nMOS | net1 | X VSS | 0.5 | 0.5 | A=0 |
| XP1 | pMOS | net1 | X VDD | 0.5 | 0.5 | A=1 |
| XP0 | pMOS | A | net1 VDD | 0.5 | 0.5 | A=0 |

### sg13g2_inv_1

Deck `sg13g2_inv_1.sp`.

| device | type | gate | channel | duty cycle | switch-level | stressed in |
|---|---|---|---|---|---|---|
| XN0 | nMOS | A | Y VSS | 0.5 | 0.5 | A=1 |
| XP0 | pMOS | A | Y VDD | 0.5 | 0.5 | A=0 |

### sg13g2_nand2_1

Deck `sg13g2_nand2_1.sp`.

| device | type | gate | channel | duty cycle | switch-level | stressed in |
|---|---|---|---|---|---|---|
| XP1 | pMOS | B | Y VDD | 0.5 | 0.5 | A=0 B=0; A=1 B=0 |
| XP0 | pMOS | A | Y VDD | 0.5 | 0.5 | A=0 B=0; A=0 B=1 |
| XN1 | nMOS | B | net1 VSS | 0.5 | 0.5 | A=0 B=1; A=1 B=1 |
| XN0 | nMOS | A | Y net1 | 0.25 | 0.25 | A=1 B=1 |
