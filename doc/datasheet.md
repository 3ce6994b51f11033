# morrow-quad datasheet

morrow-quad is an analog hard macro on IHP SG13G2 for impedance-sensor readout chips. It takes the
5 MHz excitation current at IIN and returns at IOUT a copy that lags it by 90 degrees, for the I/Q
demodulator. Between measurement bursts it sleeps with PD high, and it is ready 2 us after PD
falls. A small logic block, quad_ctrl, drives PD and the trim pins from a burst request and raises
READY once the macro has settled.

The circuit is the first-order current-mode all-pass section from two dual-output plus-type current
conveyors (DO-CCII+), one rppd resistor R and one grounded cap_cmim capacitor C, as in section II of
the journal paper on a first-order current-mode all-pass filter using two dual-output plus-type
second-generation current conveyors, a resistor and a grounded capacitor:

    Iout/Iin = -(s - 1/RC)/(s + 1/RC)

The magnitude is 1 at every frequency and the phase runs from 0 at DC to -180 degrees at high
frequency. It passes -90 degrees exactly at the pole, so we hold RC at 31.8 ns (1/(2 pi 5 MHz)).
The passives' corners alone move the pole by 8 to 10 trim codes (12 to 15 degrees), far more than
the 3 degrees allowed, so R is trimmed per part by a 5-bit code, from about 0.7 R at code 0 to 1.4 R
at code 31. A small lead capacitor Cp across R cancels the lag of the R path against the direct
path, which would otherwise raise the gain at 20 MHz (see Block diagram).

## Block diagram

```
                 ccii_do 1                                    ccii_do 2
             +---------------+                            +---------------+
  IIN ------>| X1        Z11 |---------------------+  +---| Z21        Y2 |<--- VCM
  VCM ------>| Y1        Z12 |---+                 |  +---| Z22           |
             +---------------+   |                 |  |   |          X2   |
                                 | node A          |  |   +-----------+---+
                                 +---[ trim_bank R ]--|---------------+
                                 +---[ quad_cap Cp ]--|---------------+
                                 |                 |  |
                         quad_cap [ C ]            +--+-- S ---> out_mirror ---> IOUT
                                 |                                   (EN)
                                VSS
  quad_bias: IREF and PD in; VBN, VBP, VBPC, VBPL and VCM out (VCM from a flipped-voltage follower);
             the power-down ties on IIN and node A, and EN, which releases IOUT last at wake-up

  clk, rst_n, burst, trim_code[4:0] ---> quad_ctrl ---> PD, TRIM4..TRIM0 ---> macro
                                                   \--> READY
```

The input conveyor holds IIN at VCM (near 0.35 V) and copies Iin twice, once into the sum node S
and once into node A. At node A the copy splits between C to ground and R to X2, which the second
conveyor holds at VCM. The second conveyor returns the current in R to S twice, so S carries the
all-pass current, and out_mirror copies it to IOUT while it holds S at VCM.

The second conveyor's input impedance is inductive, and the trim bank has capacitance of its own
along its length, so the current in R lags that of an ideal resistor by about 1 ns and the gain
rises towards 20 MHz, most when the reference and the supply are low. Cp, 0.26 pF from node A to X2,
gives R a lead of R Cp. The trim sets RC to 31.8 ns, and Cp and C are the same MIM side by side, so
R Cp stays at 31.8 ns times Cp/C (1.6 ns) at every corner and code.

## Pins

| pin | direction | description |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 10 uA reference current sunk by the macro, opened while PD is high |
| PD | input | power-down, high is off |
| TRIM0..TRIM4 | input | trim code, TRIM4 is the MSB |
| IIN | input | excitation current, low impedance at VCM while awake; tied to VSS through the VCM line in power-down |
| IOUT | output | quadrature current, high impedance; carries no current from PD rising until 0.8 to 1.2 us after PD falls |

Both pin currents are counted positive into the pin. Every phase in this datasheet is that of
Iout against Iin, so -90 degrees means that IOUT lags.

quad_ctrl is synthesised logic beside the macro, clocked at 20 MHz.

| port | direction | description |
| --- | --- | --- |
| clk | input | 20 MHz clock |
| rst_n | input | asynchronous reset, low active; PD high, READY low, trim register 0 |
| burst | input | burst request, a level held high for the whole burst |
| trim_code[4:0] | input | trim code from fuses or a register |
| pd | output | to the macro's PD |
| trim[4:0] | output | to TRIM4..TRIM0, loaded from trim_code only while pd is high |
| ready | output | high once the macro has settled after PD fell |

## Operating conditions

| quantity | value |
| --- | --- |
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| reference IREF | 10 uA (9 to 11 uA at the slow and fast corners) |
| excitation at IIN | 20 uA peak sine at 5 MHz |
| load at IOUT | 1 kOhm to VDD/2 with 0.5 pF; gain and THD hold with the next stage's input anywhere from 0.3 to 0.7 of VDD (run D), and the output resistance row is met with it at one half of VDD but fails at 0.7 of VDD at tt and fast |
| quad_ctrl clock | 20 MHz |

Every testbench uses the same surroundings: the excitation through 1 MOhm and 1 pF (a cascoded
DAC), the load above, and the reference as a PMOS mirror from VDD. The corners are these.

| corner | transistors | supply | temperature | passives | IREF |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.2 V | 27 C | typical | 10 uA |
| slow | ss | 1.08 V | -40 C | wcs | 9 uA |
| fast | ff | 1.32 V | 85 C | bcs | 11 uA |

The next stage's input level moves IOUT's DC level, which the output cascodes must follow. Run D
returns the 1 kOhm load to 0.3, 0.4, 0.6 and 0.7 of VDD instead of one half, with the code chosen
again at each level, at tt, slow and fast:

| corner | gain, lowest to highest over the levels | THD over the levels |
| --- | --- | --- |
| tt | 0.956 to 0.993 | -53.7 to -56.0 dBc |
| slow | 0.964 to 1.001 | -44.8 to -45.1 dBc |
| fast | 0.959 to 1.002 | -51.0 to -52.8 dBc |

So gain and THD hold with the next stage's input anywhere from 0.3 to 0.7 of VDD at the three
corners. Run D does not measure the output resistance. Its row (stretch) is met with the next
stage's input at one half of VDD but fails at 0.7 of VDD at tt and fast, where IOUT's PMOS source
and cascode leave saturation. Levels beyond 0.3 to 0.7 of VDD were not run. Note that at
fast_hot_low (1.08 V and 85 C) IOUT's PMOS cascode already runs near Vdsat with the load at one
half of VDD (doc/crossings.rst, Headroom).

## Electrical characteristics

All rows are after trim, each corner with the code that the trim search chose there. The minimum
and maximum are taken over tt, slow and fast, and the typical figure is tt. The view "extracted
core" means ccii_do, trim_bank and quad_cap simulated from their extracted layouts (capacitance
only), with quad_bias and out_mirror as schematics, which are not drawn.

The runs are:

- [A] `signoff run signoff/morrow_quad.toml`, the whole sign-off, core extracted. It includes the
  model bench (the model against the transistors at each corner), the control bench and the flow.
- [B] `make thd_sweep`, the thd bench at six amplitudes, core extracted.
- [C] `make records`, the Verilog-A model with its parameters from block runs at each corner and
  temperature.
- [D] `make load_range`, gain and THD with the next stage's input level moved, core extracted.

Runs B and C were made on the design before the lead capacitor, the bias lines from replicas and the
wake-up sequence, and have not been repeated since, so their figures and plots stand for that
design.

| parameter | limit | min | typ | max | unit | view | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| phase at 5 MHz, whole macro after wake-up | -93 to -87 | -90.04 | -89.44 | -89.44 | deg | extracted core | A |
| phase at 5 MHz at the chosen code | -93 to -87 | -90.04 | -89.44 | -89.44 | deg | extracted core | A |
| phase, 10 mismatch samples at tt | -93 to -87 | -90.60 | | -89.40 | deg | extracted core | A |
| current gain, 0.5 to 20 MHz | 0.89 to 1.12 | 0.964 | 0.964 to 0.992 | 1.001 | | extracted core | A |
| highest gain, fast corner at 1.08 V (own row) | at most 1.12 | | | 1.007 | | extracted core | A |
| highest gain, fast corner at 1.08 V and 9 uA (own row) | at most 1.12 | | | 1.028 | | extracted core | A |
| THD at 5 MHz, 20 uA peak | below -40 | -55.7 | -55.7 | -45.0 | dBc | extracted core | A |
| THD, fast corner at 1.08 V and 9 uA (own row) | below -40 | | | -42.4 | dBc | extracted core | A |
| active supply current (tt only) | at most 800 | | 741 | | uA | extracted core | A |
| power-down current at 85 C | at most 2 | 0.053 | 0.152 | 0.539 | uA | extracted core | A |
| amplitude error 2 us after PD falls | at most 5 | | below 0.001 | below 0.001 | % | extracted core | A |
| zero-crossing error 2 us after PD falls | at most 3 | | below 0.001 | below 0.001 | ns | extracted core | A |
| largest \|Iout\| from PD falling to READY, PD falling at a rising zero crossing of the excitation; other phases give more (own row) | at most 30 | 19.4 | 19.4 | 23.9 | uA | extracted core | A |
| IIN with PD high and the excitation running (own rows) | -0.1 to 0.6 | -0.017 | -0.014 to 0.015 | 0.017 | V | extracted core | A |
| largest step between adjacent codes | at most 2.5 | 1.69 | 1.79 | 1.79 | deg | extracted core | A |
| largest step, 10 mismatch samples at tt | at most 2.5 | 1.77 | | 1.83 | deg | extracted core | A |
| steps whose phase does not fall (own row) | none | | 0 | 0 | | extracted core | A |
| chosen code from the nearer end | at least 2 | 5 | 15 | 15 | codes | extracted core | A |
| phase margin, X1 follower loop | at least 45 | 61.4 | 70.8 | 78.5 | deg | extracted core | A |
| phase margin, X2 follower loop | at least 45 | 66.2 | 72.9 | 79.0 | deg | extracted core | A |
| phase margin, VCM follower | at least 45 | 76.4 | 79.7 | 83.4 | deg | extracted core | A |
| phase margin, output mirror loop (own row) | at least 45 | 63.6 | 74.9 | 81.8 | deg | extracted core | A |
| X1, X2 and S against VCM in DC (own rows) | within 20 | 0.05 | 0.29 to 0.36 | 0.54 | mV | extracted core | A |
| node A resistance over R (own row) | at least 30 | 89.5 | 101.5 | 113.3 | | extracted core | A |
| phase with the 27 C code held, -40 to 85 C (stretch) | within 6 | 0.51 | 1.26 | 1.54 | deg from -90 | extracted core | A |
| output resistance at 1 MHz (stretch) | at least 100 | 465 | 478 | 515 | kOhm | extracted core | A |
| model against transistors, phase at 5 MHz | at most 1.5 | 0.18 | 0.25 | 0.29 | deg | model and extracted core | A |
| model against transistors, gain at 0.5, 5 and 20 MHz (own row) | at most 0.03 | 0.004 | 0.004 | 0.013 | | model and extracted core | A |
| model's lowest gain at 0.5, 5 and 20 MHz (own row) | at least 0.89 | 0.967 | 0.967 | 0.967 | | model | A |
| control bench failures | 0 | | 0 | | | RTL in Icarus around the model | A |
| unknown outputs after reset | 0 | | 0 | | | RTL in Icarus | A |
| route violations of quad_ctrl | 0 | | 0 | | | OpenROAD flow | A |
| setup slack at slow, 5 % derate | at least 0 | 8.85 | | | ns | OpenROAD flow | A |
| setup slack at fast, 5 % derate | at least 0 | 9.52 | | | ns | OpenROAD flow | A |
| hold slack at slow, 5 % derate | at least 0 | 0.28 | | | ns | OpenROAD flow | A |
| hold slack at fast, 5 % derate | at least 0 | 0.12 | | | ns | OpenROAD flow | A |

THD fails at the slow corner with the reference at 11 uA (-35.7 dBc, `make crossings`, extracted
core), a miss listed as unmet in signoff/pending.

Own rows are limits of ours, added where the design review or the crossing runs found a weak
spot, and stretch rows gate nothing. The flow times quad_ctrl at its own slow and fast corners in
one run, so its slacks have one figure each. The setup slacks are those of the bounds on burst and
rst_n, which are timed as asynchronous inputs.

The crossings of the specified ranges, each at 9 and 11 uA, are recorded in doc/crossings.rst.

## Wake-up and power-down

While PD is high, every current source in the macro is off and a series switch opens IREF, which
leaves only leakage (power-down current in the table). Every bias line sits at its clamp, and VCM's
clamp holds the VCM line at VSS. IIN and node A are tied to that line through 8 um switches, so
with the excitation still running IIN stays within 17 mV of VSS (own rows sleep_iin_low and
sleep_iin_high). The excitation source must therefore sink and source its 20 uA peak at about 0 V
while the macro sleeps. IOUT carries no current.

When PD falls, the macro wakes in this order (times after PD falls, from `signoff sim
crossings/morrow_quad.toml wake_sequence --corner tt,slow,fast --schematic`, every block as its
schematic, since the deck probes quad_bias's nets):

| step | tt | slow | fast |
| --- | --- | --- | --- |
| VBN is up and VBPC's clamp lets go, so no PMOS source conducts before its sink | 0.23 us | 0.33 us | 0.16 us |
| the ties of IIN and node A open, with X1 and X2 within 1.3, 0.7 and 2.9 mV of VCM | 0.60 us | 0.79 us | 0.48 us |
| EN releases IOUT's output stage, whose current ran into dump cascodes until then | 0.96 us | 1.24 us | 0.78 us |

IIN and node A rise with VCM while they are tied, so C does not recharge through R and nothing
reaches IOUT, and the loops settle before the output stage is switched in. From PD falling until
READY the largest |Iout| is 19.4 uA at tt, 23.9 uA at slow and 19.5 uA at fast, against the 30 uA
that the next stage accepts (own row wake_peak, run A). These figures are for PD falling at a
rising zero crossing of the excitation, and other phases give more. Two internal ramps of about
0.9 uA into 0.7 pF time the ties and EN, so the schedule follows the reference and the corner. The
latest release, 1.24 us at slow, leaves 0.76 us before READY, and the wake rows (amplitude and
crossings 2 us after PD falls) read below 0.001 % and 0.001 ns.

quad_ctrl runs the burst from one request level:

| step | time |
| --- | --- |
| burst rises | t0 |
| two-flop synchroniser takes the request | first and second clock edge after t0 |
| PD falls | third clock edge after t0, 100 to 150 ns after t0 |
| READY rises | 2 us (40 cycles of 20 MHz) after PD falls |
| burst falls | PD rises and READY falls at once, without waiting for the clock |

A request that falls before READY rose leaves nothing behind, so the next burst starts from the
full schedule again. Reset has the same effect as a low request and also clears the trim register.
The trim register loads trim_code on every clock edge while PD is high and holds it while PD is
low, so the code never changes inside a burst. A new code therefore takes effect at the next burst.

In the function run at tt (the burst plot below) quad_ctrl drives PD, and READY rises 2 us after
PD falls, with IOUT already released and settled.

## Behavioural model

model/morrow_quad.va is a continuous-time Verilog-A model of the macro with the same pins, for
system simulation and for the logic's testbench. `make model` compiles it with OpenVAF into
build/morrow_quad.osdi, which ngspice loads with `pre_osdi`. It follows the section with the lead
capacitor, the R path's remaining lag and the copies' peaking:

    Iout/Iin = -gain P(s) (1 - 2 L(s) (1 + s R Cp) / (1 + g R + s R (C + Cz + Cp)))
    R = R(code) + rx,   L(s) = (1 - s t_lag/2)/(1 + s t_lag/2),
    P(s) = 1/(1 + s/(w q) + (s/w)^2),   w = 2 pi f_peak

where R(code) is r_code0 plus the step r_bit0 to r_bit4 of each set bit and g is node A's
conductance. While PD is high the output is off, IIN is held near VSS and IREF is open. Once PD
falls, the output stays off for t_release and then settles with the time constant t_wake, and only
if IREF carries current.

| parameter | meaning | default | from |
| --- | --- | --- | --- |
| gain | copy gain of the section at 5 MHz | 1.0008 | the block section at 5 MHz, median over codes |
| f_peak, q_peak | the copies' peaking, a second-order term | 95.8 MHz, 2 | ccii_do and out_mirror at 5 and 20 MHz |
| t_lag | the R path's lag left after the lead capacitor | 0.71 ns | the block section's rise from 5 to 20 MHz |
| r_code0, r_bit0..r_bit4 | R at code 0 and each bit's step | 3733 Ohm; 139, 265, 514, 1009, 1985 Ohm | trim_bank at all 32 codes |
| rx | X resistance of the second conveyor | 93.6 Ohm | ccii_do |
| c, cz, c_lead | C, the Z12 output capacitance and Cp | 5.101 pF, 43.3 fF, 0.265 pF | quad_cap and ccii_do |
| g_node | node A's conductance | 1.55 uS | quad_cap and ccii_do at 0.5 MHz |
| t_release, t_wake | output held off after PD falls, then its settling | 940 ns, 27 ns | the macro's output envelope after PD falls |

The defaults are the tt set of the model bench in run A (`signoff sim signoff/morrow_quad.toml
model --corner tt`, core extracted). The bench derives its own set at every corner from block runs
and one wake-up transient of the macro, and compares the model with the transistors at the code
that the trim search chose there. The agreement in run A is 0.25, 0.29 and 0.18 degrees at 5 MHz
(tt, slow, fast; row model_phase) and 0.004, 0.013 and 0.009 in gain at 0.5, 5 and 20 MHz (own row
model_gain). At slow and fast t_release reads 1240 and 750 ns. t_release and t_wake are fitted to
the transistors' own envelope, so the bench's figures for the wake-up at 0.5 and 1 us test the
shape of the model's wake-up rather than predict it.

The model has no distortion, no noise and a fixed output resistance of 478 kOhm, so the transistor
figures above stand for THD and the wake-up transient. The model records of run C (doc/records/)
give its phase and gain against code, frequency and temperature at each corner.

## Trim procedure

The code is chosen once per part at test, near 27 C and at the supply that the part will run
from, because with the code held the phase moves with VDD. It is kept in fuses or a register that
feeds quad_ctrl's trim_code. The phase falls monotonically as the code rises, so a binary search
finds the crossing of -90 degrees in five bursts, and two more pick the nearer of its two codes.

### Access

The macro has no test pins of its own. The chip reaches it in one of two ways.

- Through its own signal path. The excitation DAC drives IIN as in use, and the chip's I/Q
  demodulator takes IOUT with the excitation as its reference. Its in-phase output is zero when the
  phase is exactly -90 degrees and changes sign across it, which is all the binary search needs, and
  the two outputs together give the phase for the reject limits. The tester reads them through the
  chip's digital interface.
- Through an analog test bus. Test switches connect IIN and IOUT to two pads, the tester forces the
  20 uA peak sine at 5 MHz into IIN and loads IOUT with 1 kOhm to VDD/2, and it reads both pin
  currents. The two paths must be matched or calibrated, because a skew of 56 ps between them
  reads as 0.1 degree.

### Steps

1. Hold burst low (PD high) and present a code at trim_code for at least one clock edge, so that
   the trim register takes it.
2. Raise burst and wait for READY (about 2.15 us after burst rises).
3. Take the phase of Iout against Iin over a whole number of 5 MHz periods after READY (10 periods
   take 2 us), from their 5 MHz components, or the sign of the demodulator's in-phase output. Drop
   burst.
4. Binary search from the MSB: set TRIM4 with the lower bits clear and measure. If the phase is above
   -90 degrees (too little lag), keep the bit, else clear it. Repeat for TRIM3 down to TRIM0 with
   the kept bits in place. This ends at the code c whose phase is the last one above -90 degrees.
5. Measure c and c + 1 and keep the one nearer -90 degrees.
6. Apply the reject limits below, then store the code.

### Reject limits

| check | reject when |
| --- | --- |
| phase at the chosen code | more than 2.5 degrees from -90 (the specification's 3 degrees less the 0.5 degree measurement budget) |
| chosen code | below 2 or above 29 (the specification's margin of two codes from either end) |
| monotonic phase | any step between the measured codes that does not fall, which would make the binary search unsound |

### Steps between codes

A code moves the phase by the step of its lowest set bit and the carries above it, so the steps are
not all equal. The segments are binary, but the on gates add a share of their own at each code, and
the carry from 15 to 16 turns on the four lower bits' gates in place of the MSB's. From the trim bench in run A
(core extracted; the own row trim_monotonic holds every step falling):

| corner | chosen code | smallest step | largest step |
| --- | --- | --- | --- |
| tt | 16 | 0.66 deg | 1.79 deg |
| slow | 7 | 0.62 deg | 1.70 deg |
| fast | 26 | 0.63 deg | 1.69 deg |

The phase after trim therefore lies within half the largest step, 0.90 degrees, of -90 before
measurement error.

### Measurement error budget

| source | budget |
| --- | --- |
| skew between the two sense paths, after calibration | 0.10 deg |
| the 5 MHz components over 10 periods, including the tester's noise | 0.10 deg |
| the chip's test path, switches and pads | 0.20 deg |
| test temperature within 5 C of 27 C (about 0.02 deg/C at tt with the code held) | 0.10 deg |
| total, rounded up | 0.5 deg |

With the half step, a good part reads within 1.4 degrees of -90 at its chosen code, well inside the
2.5 degree reject limit. With the 27 C code kept, the phase stays within 1.26 degrees of -90 from
-40 to 85 C at tt (1.54 at slow, 0.51 at fast), from AC runs at -40, 27 and 85 C on the extracted
core (run A, stretch row phase_temperature).

The chosen code over 100 mismatch samples at slow and at fast is recorded in doc/crossings.rst
(`make mismatch`).

## Area and layout

ccii_do, trim_bank and quad_cap are drawn in Magic from the kit's device generators, and each is
DRC and LVS clean in its own sign-off. quad_bias and out_mirror are not drawn, so the macro
has no area of its own yet.

| block | area |
| --- | --- |
| ccii_do (placed twice) | 6589 um2 |
| trim_bank | 5233 um2 |
| quad_cap, with the lead capacitor | 6120 um2 |

The drawn blocks add up to 24531 um2 with both conveyors counted.

![ccii_do](ccii_do_layout.png)
![trim_bank](trim_bank_layout.png)
![quad_cap](quad_cap_layout.png)

## Plots

The plots are written by `python3 doc/plot_curves.py build/signoff/morrow_quad/spec` from run A
and the table of run B. Each title names its run and view.

Phase against code at the three corners, from the trim bench's AC phases in run A (extracted
core). The grey band is the specification's -93 to -87 degrees.

![phase against code](phase_vs_code.png)

Gain from 0.5 to 20 MHz at the chosen code, run A (extracted core).

![gain](gain.png)

A burst at tt with quad_ctrl driving PD, the function run of run A (extracted core). The dotted
lines mark PD falling and READY rising. IOUT stays off until EN releases it, 0.96 us after PD falls,
and is settled well before READY. The spike in Iin at the very start is the bench's own reset, when
PD first rises and the tie pulls IIN from VCM to VSS through the excitation's 1 pF, and the dip
just after PD falls is IIN rising with VCM the same way.

![burst](burst.png)

THD against the excitation amplitude up to twice the rated 20 uA, run B (extracted core), with the
code chosen at 20 uA. The table is in doc/records/thd_amplitude.txt. THD stays below -40 dBc up to
30 uA peak at every corner (-42.2 dBc worst, at fast) and breaks down at 40 uA, with -27.7 dBc at
tt, -15.1 dBc at slow and -34.3 dBc at fast. That is expected, because the X stages are class A,
biased at 40 uA, and run out of current at the peaks of a 40 uA input.

![THD against amplitude](thd_amplitude.png)
