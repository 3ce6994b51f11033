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
to hold RC at 31.8 ns. A 5-bit trim of R (about 0.7 R at code 0 to 1.4 R at code 31) does that, and
the code is chosen for each part. The fixed part is a little under the switched units' sum, so that
the span with the on gates counted stays near 2:1 and the crossing sits in the middle of the range.
The typical part picks code 16, the slow corner 7 and the fast corner 26.

The R path lags the direct path, mostly through the trim bank's own capacitance and the second
conveyor's inductive input, which would raise the gain towards 20 MHz. A 0.26 pF lead capacitor
from node A to X2 cancels it. Its time constant R Cp is RC times Cp/C, and the trim holds RC, so it
is the same at every corner and code.

```
                 ccii_do 1                                    ccii_do 2
             +---------------+                            +---------------+
  IIN ------>| X1        Z11 |---------------------+  +---| Z21        Y2 |<--- VCM
  VCM ------>| Y1        Z12 |---+                 |  +---| Z22           |
             +---------------+   |                 |  |   |          X2   |
                                 | node A          |  |   +-----------+---+
                                 +---[ trim_bank R ]--|---------------+
                                 |                 |  |
                                 +---[ quad_cap Cp ]--|---------------+
                         quad_cap [ C ]            +--+-- S ---> out_mirror ---> IOUT
                                 |                                   (EN)
                                VSS
  quad_bias: IREF and PD in; VBN, VBP, VBPC, VBPL and VCM out (VCM from a flipped-voltage follower);
             the power-down ties on IIN and node A, and EN, which releases IOUT last
```

## Blocks

| cell | what it does | design entry | layout |
| --- | --- | --- | --- |
| ccii_do | two-stage follower from Y to X: PMOS pair with PMOS cascodes in its own well, plain NMOS mirror load, cascode compensation into the pair cascode's source, cascoded X and Z branches at 40 uA | xschem/ccii_do.sch | layout/ccii_do.tcl |
| trim_bank | fixed 0.7 R at node A, five binary segments at the X2 end, each shorted by a gate scaled with its weight | xschem/trim_bank.sch, typed out by xschem/trim_bank.py | layout/trim_bank.tcl |
| quad_cap | C, four 1.27 pF MIM units, and the 0.26 pF lead capacitor Cp from node A to X2 | xschem/quad_cap.sch | layout/quad_cap.tcl |
| quad_bias | reference mirror, VBN and VBPC from replicas with wide-swing diodes, VCM from a flipped-voltage follower with VBPL a quarter of it, power-down clamps and the switch that opens IREF, the ties that hold IIN and node A on the VCM line asleep, and the wake-up sequence: VBPC released once VBN is up, the ties opened, then EN | xschem/quad_bias.sch | none |
| out_mirror | holds S at VCM with the conveyor's loop and copies the net current at S to IOUT through 60 uA branches; until EN the output branch's current runs into dump cascodes, so IOUT carries nothing | xschem/out_mirror.sch | none |
| morrow_quad | the macro, hand-written SPICE | spice/morrow_quad.spice | none |
| quad_ctrl | burst logic beside the macro: trim register loaded only while PD is high, PD from a synchronised request level, READY 2 us (40 cycles of 20 MHz) after PD falls, PD up and READY down at once when the request falls | rtl/quad_ctrl.sv | flow/quad_ctrl (stock OpenROAD flow) |
| model | continuous-time Verilog-A model of the macro, same pins, parameters from block runs | model/morrow_quad.va | |

The schematics are the design entry, with the reason for each size beside the device, and `make
netlist` netlists them with xschem into build/. Each layout script places the kit's device
generators in Magic and `make layout` writes build/layout/CELL.gds. quad_bias and out_mirror keep
their estimated wire loads, while the drawn blocks are simulated from their extracted netlists
(capacitance only).

| pin | direction | description |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 85 C |
| IREF | input | 10 uA reference current sunk by the macro, opened while PD is high |
| PD | input | power-down, high is off |
| TRIM0..TRIM4 | input | trim code, TRIM4 is the MSB |
| IIN | input | excitation current, low impedance at VCM while awake, held near VSS in power-down |
| IOUT | output | quadrature current, high impedance, no current from PD rising until EN, 0.8 to 1.2 us after PD falls |

## Results

Every figure below comes from one run of `signoff run signoff/morrow_quad.toml` with ccii_do,
trim_bank and quad_cap extracted from their layouts and quad_bias and out_mirror as schematics.
signoff marks each row "on the schematic" because two blocks have no layout. Every bench uses the
surroundings in tb/surroundings.spice: the excitation with 1 MOhm and 1 pF, a 1 kOhm load to VDD/2
with 0.5 pF, and the reference as a PMOS mirror from VDD. Figures after trim use the code that the
trim search chose at that corner or sample.

| row | limit | tt | slow | fast | status |
| --- | --- | --- | --- | --- | --- |
| function, phase of Iout against Iin after wake-up | -93 to -87 deg | -89.44 | -90.04 | -89.52 | met |
| phase at the chosen code | -93 to -87 deg | -89.44 | -90.04 | -89.52 | met |
| phase, 10 mismatch samples at tt | -93 to -87 deg | -90.60 to -89.40 | | | met |
| gain, lowest from 0.5 to 20 MHz | at least 0.89 | 0.964 | 0.970 | 0.968 | met |
| gain, highest from 0.5 to 20 MHz | at most 1.12 | 0.992 | 0.999 | 1.001 | met |
| gain, highest, fast corner at 1.08 V (own row) | at most 1.12 | | | 1.007 | met |
| gain, highest, fast corner at 1.08 V and 9 uA (own row) | at most 1.12 | | | 1.028 | met |
| THD at 5 MHz, 20 uA peak | below -40 dBc | -55.7 | -45.0 | -52.4 | met |
| THD, fast corner at 1.08 V and 9 uA (own row) | below -40 dBc | | | -42.4 | met |
| active supply current | at most 800 uA | 741 | | | met |
| power-down current at 85 C | at most 2 uA | 0.152 | 0.053 | 0.539 | met |
| wake-up amplitude error 2 us after PD falls | at most 5 % | below 0.001 | below 0.001 | below 0.001 | met |
| wake-up crossing error 2 us after PD falls | at most 3 ns | below 0.001 | below 0.001 | below 0.001 | met |
| largest \|Iout\| from PD falling to READY, PD falling at a rising zero crossing of the excitation; other phases give more (own row) | at most 30 uA | 19.4 | 23.9 | 19.6 | met |
| IIN with PD high and the excitation running (own rows) | -0.1 to 0.6 V | -0.014 to 0.015 | -0.017 to 0.017 | -0.014 to 0.015 | met |
| largest step between adjacent codes | at most 2.5 deg | 1.79 | 1.70 | 1.69 | met |
| largest step, 10 mismatch samples at tt | at most 2.5 deg | 1.77 to 1.83 | | | met |
| steps whose phase does not fall (own row) | none | 0 | 0 | 0 | met |
| chosen code from the nearer end | at least 2 | 15 (code 16) | 7 (code 7) | 5 (code 26) | met |
| phase margin, X1 loop | at least 45 deg | 70.8 | 78.5 | 61.4 | met |
| phase margin, X2 loop | at least 45 deg | 72.9 | 79.0 | 66.2 | met |
| phase margin, VCM follower | at least 45 deg | 79.7 | 83.4 | 76.4 | met |
| phase with the 27 C code held, -40 to 85 C (stretch) | within 6 deg | 1.26 | 1.54 | 0.51 | met |
| output resistance at 1 MHz (stretch) | at least 100 kOhm | 478 | 515 | 465 | met |
| phase margin, output mirror loop (own row) | at least 45 deg | 74.9 | 81.8 | 63.6 | met |
| node A resistance over R (own row) | at least 30 | 101.5 | 113.3 | 89.5 | met |
| X1, X2 and S against VCM in DC (own rows) | within 20 mV | 0.36 | 0.54 | 0.14 | met |
| Verilog-A model against transistors, phase at 5 MHz | at most 1.5 deg | 0.25 | 0.29 | 0.18 | met |
| Verilog-A model against transistors, gain at 0.5, 5 and 20 MHz (own row) | at most 0.03 | 0.004 | 0.013 | 0.009 | met |
| Verilog-A model's lowest gain at 0.5, 5 and 20 MHz (own row) | at least 0.89 | 0.967 | 0.967 | 0.967 | met |
| quad_ctrl bench around the model, failures | 0 | 0 | | | met |
| quad_ctrl outputs unknown after reset (Icarus) | 0 | 0 | | | met |
| quad_ctrl route violations | 0 | 0 | | | met |
| quad_ctrl setup slack, 5 % derate | at least 0 ns | | 8.85 | 9.52 | met |
| quad_ctrl hold slack, 5 % derate | at least 0 ns | | 0.28 | 0.12 | met |

The logic rows run once: the flow times quad_ctrl at its own slow and fast corners in one run.
quad_ctrl's self-checking bench runs two bursts, an aborted wake-up and code changes while asleep
and awake around the model. Every planted fault is caught: the missing VCM shunt clamp in
quad_bias (powerdown_current), an output copy in out_mirror drawn with five fingers where its sink
has six (gain_low, and the model's own lowest gain, model_gain_low, since the model follows the
faulty mirror), READY left to reset alone in quad_ctrl (control_bench), the IIN tie's gate taken
from the VBN detect (sleep_iin_high) and trim_bank without its tie row (LU.b in its own sign-off).

The drawn blocks are signed off alone by signoff/ccii_do.toml, signoff/trim_bank.toml and
signoff/quad_cap.toml: DRC and LVS clean, and one electrical row each on the extracted netlist.

| block | area | row | tt | slow | fast | own rule checks (LU.b, wide metal) |
| --- | --- | --- | --- | --- | --- | --- |
| ccii_do | 6589 um2 | Iz1/Ix at 5 MHz, 0.98 to 1.02 | 1.0019 | 1.0028 | 1.0014 | 0, 0 |
| trim_bank | 5233 um2 | R at code 31 over R at code 0, 1.70 to 2.05 | 1.985 | 1.780 | 2.029 | 0, 0 |
| quad_cap | 6120 um2 | C at 5 MHz, 4.5 to 5.8 pF (Cp 0.263 pF at tt) | 5.09 | 5.59 | 4.59 | 0, 0 |

![ccii_do](doc/ccii_do_layout.png)
![trim_bank](doc/trim_bank_layout.png)
![quad_cap](doc/quad_cap_layout.png)

The own rows at the fast corner with 1.08 V, and with 1.08 V and 9 uA, keep the worst cases that
the crossing runs found. The design review's third round (doc/design_review.rst) lists what is
still open, and signoff/pending holds each open item with its reason. doc/datasheet.md is the datasheet, with the trim
procedure, the wake-up schedule and the model. doc/crossings.rst records the runs at the crossings
of the specification's ranges, doc/failures.rst keeps each design failure met so far with its cause
and fix, and doc/design_review.rst the review of the plan and of the design. The plots in doc/ (phase against code,
gain, a burst at tt driven by quad_ctrl, THD against amplitude) are written by `python3
doc/plot_curves.py`, and doc/records/ holds the records that are too long for CI, each with the
command that made it: the model's phase and gain against code, frequency and temperature (`make
records`) and THD against amplitude on the transistors (`make thd_sweep`).

## Use

The main job, the whole macro waking from power-down and shifting the excitation by 90 degrees at
the typical corner:

    make function

The tests: the pytest cases of the measurement, control, flow-report, records and layout-rule
code, and the sign-off of every configuration in signoff/:

    make check

Both install the Python packages listed in requirements.txt first (numpy, pytest, klayout and
matplotlib). They also need ngspice (with its Icarus co-simulation library ivlng beside it),
xschem, Magic, netgen, OpenVAF, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under
FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off tool. `signoff
run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN, which `make check` accepts and CI prints, and SIGNOFF
FAIL stops it.

Other targets: `make model` compiles the Verilog-A model, `make control_flow` takes quad_ctrl
through the flow into build/flow, and `make layout` draws the three blocks. These write records
outside CI:

| target | what it records | time on 8 cores |
| --- | --- | --- |
| `make records`, `make thd_sweep` | the model against code, frequency and temperature; THD against amplitude (doc/records/) | about 1 and 9 minutes |
| `make crossings` | every macro bench at the crossings of the ranges with the reference at 9 and 11 uA, and the blocks' own decks | about 30 minutes |
| `make cascode` | Vds above Vdsat of every cascode, every device under one, the tails and the VCM follower, in DC and at the signal's peaks | about 5 minutes |
| `make mismatch` | the trim search on 100 mismatch samples at slow and at fast | about 30 minutes |
| `make load_range` | gain and THD with the next stage's input level moved | about 15 minutes |
| `make devices` | the kit's thresholds at tt and at ss, -40 C and 1.08 V | seconds |

morrow-quad is released under the Apache License, Version 2.0 (LICENSE).
