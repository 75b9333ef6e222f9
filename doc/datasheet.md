<!-- ------------------------------------------------------------------------------ -->
<!-- datasheet.md    Vernier time-interval front end, IHP SG13G2                  -->
<!-- ------------------------------------------------------------------------------ -->

# Vernier time-interval front end, IHP SG13G2

## 1 Description

The front end measures the interval from a marker clock S1 to a driver output S2, both at 1.00 GHz, by
the digital vernier method. A reference RF runs at 1.0101 GHz (990.099 ps), so each RF cycle moves RF's
rising edge 9.90 ps earlier against S1 and S2, and the beat period is exactly 101 RF cycles. Three
in-phase skew detectors in npn13G2 current-mode logic sample one clock at the rising edge of another:
D1 samples S1 at RF, D2 samples S2 at RF and D3 samples S1 at S2. Each detector turns the skew into a
held voltage while both inputs slew, amplifies it in two resistively loaded stages and captures it in a
strobed master-slave latch, so a decision never rests on the metastable window of a flip-flop. The beat
logic counts RF cycles from the in-phase fall of D2 to the next one of D1. That count N, 0 to 100, is the
interval modulo 1 ns in steps of 9.90 ps, and D3 gives the polarity flag POL.

The detector is the in-phase skew detector of T. Otsuji, "A Picosecond-Accuracy, 700-MHz Range,
Si-Bipolar Time Interval Counter LSI" (IEEE Journal of Solid-State Circuits, 1993), section III-B, and the
beat arming follows its edge-count trigger, section III-D.

## 2 Block diagram

```
 S1 ──┬──────────► D1.A
      └──────────► D3.A            D1, D2, D3 ─┐
 S2 ──┬──────────► D2.A                        ├─► vernier_logic ─► N[6:0], POL, DONE, ERR
      └──────────► D3.B            CLK ────────┘
 RF ──┬──────────► D1.B, D2.B
      └─► rfclk ─► cml2cmos ─► CLK
 IBIAS ─► bias ─► VBN to every tail, VR to every cascode, VMID to the pads

 each detector
   A, B ─► lvc ─► gain1 ─► gain2 ─► latch (master, slave) ─► cml2cmos ─► Q
              BL ─► strobe (gain1 replica, AL: gain1 dummy) ─► master pulse, slave window ─┘
```

The cells are listed below. Each is one file in cells/.

| Cell | Function |
|------|----------|
| bias | VBN from the 100 uA IBIAS, VR for the cascodes, VMID for the pads |
| lvc | A and B emitter followers with decoupled collectors, pads held at VMID by 20 kohm |
| gain1 | first differential stage, 0.4 V swing |
| gain2 | second differential stage, 0.3 V swing |
| strobe | gain1 replica and dummy, four-stage delay line, master pulse gate, slave window gate |
| latch | master and slave, with their strobe followers |
| cml2cmos | converter to CMOS on VDDL |
| rfclk | RF against VTH, to CLK through a cml2cmos |

## 3 Ports

The top cell `vernier` (cells/vernier.spice) and the logic (logic/) have the ports below. Clocks are
driven through 50 ohm with edges of 100 ps or less.

| Port | Direction | Level | Function |
|------|-----------|-------|----------|
| S1, S2, RF | in | VCC-0.3 V high, VCC-0.7 V low (200 to 800 mV about VTH) | marker, driver output, reference |
| VTH | in | VCC-0.5 V, DC | midpoint of the input clocks |
| IBIAS | in | 100 uA into the pin | sets every tail current |
| RST_N, START | in | CMOS on VDDL | reset, start of a measurement |
| D1, D2, D3 | out | CMOS on VDDL | detector decisions |
| CLK | out | CMOS on VDDL | RF clock for the logic |
| N[6:0], POL, DONE, ERR | out | CMOS on VDDL | count, polarity, result valid, timeout |
| VCC | supply | 3.0 to 3.6 V | CML |
| VDDL | supply | 1.08 to 1.32 V | converters and logic |
| VEE | supply | 0 V | ground |

## 4 Operating conditions

The front end is specified over the conditions below. Inputs must stay between VCC-0.9 V and VCC-0.1 V
while VCC is applied. An open input is held at VMID = VCC-0.75 V through 20 kohm, below VTH, so it reads
low and an open RF stops CLK at a rail.

| Condition | Range |
|-----------|-------|
| CML supply VCC | 3.0 to 3.6 V |
| logic supply VDDL | 1.08 to 1.32 V |
| temperature | 0 to 100 C |
| input clocks | 1.00 GHz (S1, S2), 1.0101 GHz (RF), 200 to 800 mV about VTH, 100 ps edges |

The corners of the sign-off are named by their purpose.

| Corner | Process | VCC | VDDL | Temp | Passives, HBT | Purpose |
|--------|---------|-----|------|------|---------------|---------|
| tt | tt | 3.3 V | 1.2 V | 27 C | typical | typical |
| ss_cold | ss | 3.0 V | 1.08 V | 0 C | wcs | headroom |
| ss_hot | ss | 3.0 V | 1.08 V | 100 C | wcs | speed |
| ff_cold | ff | 3.6 V | 1.32 V | 0 C | bcs | device stress |

@RESULTS@
