# morrow-quad

morrow-quad is a hard macro on IHP SG13G2 for impedance-sensor readout chips. It takes the 5 MHz
excitation current at IIN and returns at IOUT a copy that lags it by 90 degrees, for the I/Q
demodulator. It sleeps between measurement bursts with PD high and is settled 2 us after PD falls.

The circuit is a first-order current-mode all-pass section from two dual-output plus-type current
conveyors (DO-CCII+), one rppd resistor R and one grounded cap_cmim capacitor C (section II of the
journal paper on a first-order current-mode all-pass filter using two dual-output plus-type
second-generation current conveyors, a resistor and a grounded capacitor):

    Iout/Iin = -(s - 1/RC)/(s + 1/RC)

At 5 MHz the section sits at its pole, where the phase is exactly -90 degrees, so the whole job is
to hold RC at 31.8 ns. A 5-bit trim of R (0.7 R at code 0 to 1.4 R at code 31) does that, and the
code is chosen for each part. The resistor units give exactly 0.7 R at code 0 and 1.4 R at code 31.
The on gates add about 10 % of each shorted segment at tt, so the real span is narrower, most of
all at the slow corner.

```
                 ccii_do 1                                    ccii_do 2
             +---------------+                            +---------------+
  IIN ------>| X1        Z11 |---------------------+  +---| Z21        Y2 |<--- VCM
  VCM ------>| Y1        Z12 |---+                 |  +---| Z22           |
             +---------------+   |                 |  |   |          X2   |
                                 | node A          |  |   +-----------+---+
                                 +---[ trim_bank R ]--|---------------+
                                 |                 |  |
                         quad_cap [ C ]            +--+-- S ---> out_mirror ---> IOUT
                                 |
                                VSS
  quad_bias: IREF and PD in; VBN, VBP, VBPC and VCM out (VCM from a flipped-voltage follower)
```

## Blocks

| cell | what it does | source |
| --- | --- | --- |
| ccii_do | two-stage follower from Y to X (PMOS pair, cascode compensation) with cascoded X and Z branches at 40 uA | cells/ccii_do.cir |
| trim_bank | fixed 0.7 R at node A, five binary segments at the X2 end, each shorted by a gate scaled with its weight | cells/trim_bank.py (types out cells/trim_bank.cir) |
| quad_cap | C, four 1.27 pF MIM units | cells/quad_cap.cir |
| quad_bias | reference mirror, bias lines with decoupling, VCM near 0.40 V, power-down clamps and the switch that opens IREF | cells/quad_bias.cir |
| out_mirror | holds S at VCM and copies the net current at S to IOUT | cells/out_mirror.cir |
| morrow_quad | the macro, hand-written SPICE | spice/morrow_quad.spice |

The device lists in cells/ are the design entry, with the reason for each size beside the device.
xschem/generate.py draws them as xschem schematics (xschem/*.sch, generated and committed), and
`make netlist` netlists those schematics with xschem into build/. Estimated wire loads sit in the
schematics until the blocks are drawn.

| pin | direction | description |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| IREF | input | 10 uA reference current sunk by the macro, opened while PD is high |
| PD | input | power-down, high is off |
| TRIM0..TRIM4 | input | trim code, TRIM4 is the MSB |
| IIN | input | excitation current, low impedance at VCM |
| IOUT | output | quadrature current, high impedance |

## Results

All figures come from the schematic (no layout is drawn yet), from one run of
`signoff run signoff/morrow_quad.toml`. Every bench uses the surroundings in tb/surroundings.spice:
the excitation with 1 MOhm and 1 pF, a 1 kOhm load to VDD/2 with 0.5 pF, and the reference as a PMOS
mirror from VDD. Figures after trim use the code that the trim search chose at that corner.

| row | limit | tt | worst corner | status |
| --- | --- | --- | --- | --- |
| function, phase of Iout against Iin after wake-up | -93 to -87 deg | -89.96 | -89.45 (fast) | met |
| phase at the chosen code | -93 to -87 deg | -89.96 | -89.45 (fast) | met |
| phase, 10 mismatch samples at tt | -93 to -87 deg | -90.55 to -89.48 | | met |
| gain, lowest from 0.5 to 20 MHz | at least 0.89 | 0.985 | 0.978 (fast) | met |
| gain, highest from 0.5 to 20 MHz | at most 1.12 | 1.119 | 1.266 (fast) | missed at fast |
| THD at 5 MHz, 20 uA peak | below -40 dBc | -50.3 | -29.9 (fast) | missed at fast |
| active supply current | at most 800 uA | 663 | | met |
| power-down current at 85 C | at most 2 uA | 0.069 | 0.236 (fast) | met |
| wake-up amplitude error 2 us after PD falls | at most 5 % | below 0.001 | | met |
| wake-up crossing error 2 us after PD falls | at most 3 ns | below 0.001 | | met |
| largest step between adjacent codes | at most 2.5 deg | 1.57 | 1.60 (mismatch) | met |
| chosen code from the nearer end | at least 2 | 14 | 0 (fast) | missed at fast |
| phase margin, X1, X2, VCM and S loops | at least 45 deg | 83, 85, 89, 93 | 58 (X1, fast) | met |
| phase with the 27 C code held, -40 to 85 C (stretch) | within 6 deg | 1.75 | 4.75 (fast) | met |
| output resistance at 1 MHz (stretch) | at least 100 kOhm | 641 | 639 (slow) | met |
| node A resistance over R (own row) | at least 30 | 92 | 87 (fast) | met |
| X1, X2 and S against VCM in DC (own rows) | within 20 mV | 0.04 | 0.15 (fast) | met |

The rows missed at the fast corner, the Verilog-A model, the control logic, the layout and the
datasheet stand in signoff/pending with their reasons. doc/failures.rst keeps each design failure
met so far with its cause and fix, and doc/design_review.rst the review of the plan. The plots in
doc/ (phase against code, gain, and a burst at tt) are written by doc/plot_curves.py from the same
run.

## Use

The main job, the whole macro waking from power-down and shifting the excitation by 90 degrees at
the typical corner:

    make function

The tests: the measurement code's pytest cases, the schematic checks, and the sign-off of every
configuration in signoff/:

    make check

Both need ngspice, xschem, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy and pytest, and
`signoff`, the project's sign-off tool. `signoff run` prints a verdict as its last line, and only
SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict is SIGNOFF OPEN, which
`make check` accepts and CI prints, and SIGNOFF FAIL stops it. `make devices` prints the kit's
thresholds at tt and at ss, -40 C and 1.08 V, which the design follows.
