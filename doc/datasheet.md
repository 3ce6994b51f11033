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
the 3 degrees allowed, so R is trimmed per part by a 5-bit code, from 0.7 R at code 0 to 1.4 R at
code 31.

## Block diagram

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
  quad_bias: IREF and PD in; VBN, VBP, VBPC, VBPL and VCM out (VCM from a flipped-voltage follower)

  clk, rst_n, burst, trim_code[4:0] ---> quad_ctrl ---> PD, TRIM4..TRIM0 ---> macro
                                                   \--> READY
```

The input conveyor holds IIN at VCM (near 0.40 V) and copies Iin twice, once into the sum node S
and once into node A. At node A the copy splits between C to ground and R to X2, which the second
conveyor holds at VCM. The second conveyor returns the current in R to S twice, so S carries the
all-pass current, and out_mirror copies it to IOUT while it holds S at VCM.

## Pins

| pin | direction | description |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 10 uA reference current sunk by the macro, opened while PD is high |
| PD | input | power-down, high is off |
| TRIM0..TRIM4 | input | trim code, TRIM4 is the MSB |
| IIN | input | excitation current, low impedance at VCM |
| IOUT | output | quadrature current, high impedance |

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
| load at IOUT | 1 kOhm to VDD/2 with 0.5 pF |
| quad_ctrl clock | 20 MHz |

Every testbench uses the same surroundings: the excitation through 1 MOhm and 1 pF (a cascoded
DAC), the load above, and the reference as a PMOS mirror from VDD. The corners are these.

| corner | transistors | supply | temperature | passives | IREF |
| --- | --- | --- | --- | --- | --- |
| tt | tt | 1.2 V | 27 C | typical | 10 uA |
| slow | ss | 1.08 V | -40 C | wcs | 9 uA |
| fast | ff | 1.32 V | 85 C | bcs | 11 uA |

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

| parameter | limit | min | typ | max | unit | view | run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| phase at 5 MHz, whole macro after wake-up | -93 to -87 | -90.57 | -90.57 | -90.22 | deg | extracted core | A |
| phase at 5 MHz at the chosen code | -93 to -87 | -90.57 | -90.57 | -90.22 | deg | extracted core | A |
| phase, 10 mismatch samples at tt | -93 to -87 | -90.57 | | -89.40 | deg | extracted core | A |
| current gain, 0.5 to 20 MHz | 0.89 to 1.12 | 0.979 | 0.982 to 1.100 | 1.109 | | extracted core | A |
| highest gain, fast corner at 1.08 V (own row) | at most 1.12 | | | 1.119 | | extracted core | A |
| THD at 5 MHz, 20 uA peak | below -40 | -57.9 | -57.9 | -49.0 | dBc | extracted core | A |
| active supply current (tt only) | at most 800 | | 712 | | uA | extracted core | A |
| power-down current at 85 C | at most 2 | 0.024 | 0.078 | 0.271 | uA | extracted core | A |
| amplitude error 2 us after PD falls | at most 5 | | below 0.001 | below 0.001 | % | extracted core | A |
| zero-crossing error 2 us after PD falls | at most 3 | | below 0.001 | below 0.001 | ns | extracted core | A |
| largest step between adjacent codes | at most 2.5 | 1.59 | 1.67 | 1.67 | deg | extracted core | A |
| largest step, 10 mismatch samples at tt | at most 2.5 | 1.64 | | 1.70 | deg | extracted core | A |
| chosen code from the nearer end | at least 2 | 4 | 13 | 13 | codes | extracted core | A |
| phase margin, X1 follower loop | at least 45 | 60.2 | 70.2 | 77.7 | deg | extracted core | A |
| phase margin, X2 follower loop | at least 45 | 67.6 | 74.5 | 80.1 | deg | extracted core | A |
| phase margin, VCM follower | at least 45 | 78.7 | 80.8 | 84.6 | deg | extracted core | A |
| phase margin, output mirror loop (own row) | at least 45 | 62.0 | 74.0 | 81.0 | deg | extracted core | A |
| X1, X2 and S against VCM in DC (own rows) | within 20 | 0.18 | 0.20 | 0.43 | mV | extracted core | A |
| node A resistance over R (own row) | at least 30 | 75 | 87 | 102 | | extracted core | A |
| phase with the 27 C code held, -40 to 85 C (stretch) | within 6 | 0.83 | 1.23 | 1.23 | deg from -90 | extracted core | A |
| output resistance at 1 MHz (stretch) | at least 100 | 340 | 376 | 434 | kOhm | extracted core | A |
| model against transistors, phase at 5 MHz | at most 1.5 | 0.23 | 0.23 | 0.27 | deg | model and extracted core | A |
| control bench failures | 0 | | 0 | | | RTL in Icarus around the model | A |
| unknown outputs after reset | 0 | | 0 | | | RTL in Icarus | A |
| route violations of quad_ctrl | 0 | | 0 | | | OpenROAD flow | A |
| setup slack at slow, 5 % derate | at least 0 | 38.8 | | | ns | OpenROAD flow | A |
| setup slack at fast, 5 % derate | at least 0 | 39.5 | | | ns | OpenROAD flow | A |
| hold slack at slow, 5 % derate | at least 0 | 0.27 | | | ns | OpenROAD flow | A |
| hold slack at fast, 5 % derate | at least 0 | 0.12 | | | ns | OpenROAD flow | A |

Own rows are limits of ours, added where the design review or the crossing runs found a weak
spot, and stretch rows gate nothing. The flow times quad_ctrl at its own slow and fast corners in
one run, so its slacks have one figure each.

One combination inside the specified ranges misses a row. With ss transistors, bcs passives,
27 C and 1.08 V the highest gain from 0.5 to 20 MHz reads 1.1236 against 1.12. That combination
is not a sign-off corner, and the runs that found it are described in the crossings record
(Crossings, section Misses). It stays open until it is fixed or shown out of reach.

## Wake-up and power-down

While PD is high, every current source in the macro is off and a series switch opens IREF, which
leaves only leakage (power-down current in the table).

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

In the function run at tt (the burst plot below) the request rose at 0.3625 us, PD fell at
0.501 us and READY rose at 2.501 us, exactly 2 us later. The wake rows in the table compare the
output at that moment with its settled amplitude and zero crossings. Note that IOUT is not quiet
before READY. In the same run it swings from -61 to +82 uA about 0.3 us after PD falls, while the
bias lines and VCM come up, and stays within the normal 20 uA swing from 1 us on. The next stage
should ignore IOUT until READY is high.

## Behavioural model

model/morrow_quad.va is a continuous-time Verilog-A model of the macro with the same pins, for
system simulation and for the logic's testbench. `make model` compiles it with OpenVAF into
build/morrow_quad.osdi, which ngspice loads with `pre_osdi`. It follows the section's equation with
one real pole set by the code,

    Iout/Iin = -gain (s - p)/(s + p),    p = 1/((R(code) + rx)(c + cz)),

where R(code) is r_code0 plus the step r_bit0 to r_bit4 of each set bit. While PD is high the output
and the input's hold on VCM are off and IREF is open. Once PD falls they come up with the time
constant t_wake, and only if IREF carries current.

| parameter | meaning | typical | from |
| --- | --- | --- | --- |
| gain | copy gain of the conveyors and the output mirror | 1.009 | ccii_do and out_mirror at 5 MHz |
| r_code0, r_bit0..r_bit4 | R at code 0 and each bit's step | 4444 Ohm; 142, 270, 525, 1031, 2034 Ohm | trim_bank at all 32 codes |
| rx | X resistance of the second conveyor | 96.9 Ohm | ccii_do |
| c, cz | C and the Z12 output capacitance | 5.088 pF, 43.6 fF | quad_cap and ccii_do |
| t_wake | wake-up time constant | 261 ns | quad_bias waking from PD, loaded as in the macro |

The defaults are the tt figures. The model bench derives its own set at every corner from block
runs on the extracted core and compares the model with the transistors at the code that the trim
search chose. R(code) is not the bank's DC resistance: it is the value that puts the model's phase
at 5 MHz where the complex block figures put the section's, because X2's rising impedance and the
bank's own capacitance lengthen the pole by about 2 %. The agreement (run A, row model_phase) is
0.23 degrees at tt, 0.27 at slow and 0.23 at fast, and the five bit steps give every one of the 32
codes within 0.12 %.

The model has no distortion, no noise and no output resistance beyond a fixed 340 kOhm, and its gain
is flat with frequency, so the transistor figures above stand for gain, THD and the wake-up
transient. The model records of run C (doc/records/) give its phase and gain against code,
frequency and temperature at each corner.

## Trim procedure

The code is chosen once per part at test, near 27 C, and kept.

1. Connect the excitation, a 20 uA peak sine at 5 MHz, into IIN and load IOUT with 1 kOhm to
   VDD/2. The tester must read both pin currents with the same sense path delay, because a skew of
   56 ps between them reads as 0.1 degree.
2. For each code from 0 to 31, hold burst low (PD high) and present the code at trim_code for at
   least one clock edge, so that the trim register takes it. Without quad_ctrl, set TRIM4..TRIM0
   directly while PD is high.
3. Raise burst and wait for READY, about 2.15 us.
4. Sample Iin and Iout together over a whole number of 5 MHz periods after READY (10 periods take
   2 us), and take the phase of Iout against Iin from their 5 MHz components. A single-bin DFT of
   both records or a lock-in referenced to the excitation does this. Drop burst before the next
   code.
5. Choose the code whose phase is nearest -90 degrees. The phase falls monotonically as the code
   rises, by about 1.2 to 1.7 degrees per code, so the readings give a clean crossing of -90
   degrees between two neighbouring codes.
6. Store the code in fuses or a register that feeds quad_ctrl's trim_code. It is loaded while PD
   is high, so it is in place before the first burst.

A typical part chooses code 13. The slow corner chooses 4 and the fast corner 23, so every corner
keeps at least 4 codes of range beyond its pick. Mismatch moved the pick within 3 to 24 over 10
samples at each of slow and fast (schematic, see the design review, second round, D3). The largest
step is 1.7 degrees, so the trimmed phase lies within about 0.9 degrees of -90 before measurement
error, against the specification's 3 degrees.

With the 27 C code kept, the phase stays within 1.23 degrees of -90 from -40 to 85 C at tt (0.99
at slow, 0.83 at fast), from AC runs at -40, 27 and 85 C on the extracted core (run A, row
phase_temperature). The phase over temperature with the code held, in finer steps at tt, slow and
fast, is recorded in doc/records/temperature.txt and doc/records/summary.txt. Those are model
figures, from the Verilog-A model with its parameters taken from block runs at each corner and
temperature.

## Area and layout

ccii_do, trim_bank and quad_cap are drawn in Magic from the kit's device generators, and each is
DRC and LVS clean in its own sign-off. quad_bias and out_mirror are not drawn, so the macro
has no area of its own yet.

| block | area |
| --- | --- |
| ccii_do (placed twice) | 6589 um2 |
| trim_bank | 5873 um2 |
| quad_cap | 4965 um2 |

The drawn blocks add up to 24016 um2 with both conveyors counted.

![ccii_do](ccii_do_layout.png)
![trim_bank](trim_bank_layout.png)
![quad_cap](quad_cap_layout.png)

## Plots

The plots are written by `python3 doc/plot_curves.py build/signoff/morrow_quad/spec --function
DIR/spec/function/tt` from run A, a function run with `--out DIR` and the table of run B. Each
title names its run and view.

Phase against code at the three corners, from the trim bench's AC phases in run A (extracted
core). The grey band is the specification's -93 to -87 degrees.

![phase against code](phase_vs_code.png)

Gain from 0.5 to 20 MHz at the chosen code, run A (extracted core).

![gain](gain.png)

A burst at tt with quad_ctrl driving PD, from `signoff sim signoff/morrow_quad.toml function
--corner tt` (extracted core). The dotted lines mark PD falling and READY rising.

![burst](burst.png)

THD against the excitation amplitude up to twice the rated 20 uA, run B (extracted core), with the
code chosen at 20 uA. The table is in doc/records/thd_amplitude.txt. THD stays below -40 dBc up to
30 uA peak at every corner (-42.2 dBc worst, at fast) and breaks down at 40 uA, with -27.7 dBc at
tt, -15.1 dBc at slow and -34.3 dBc at fast. That is expected, because the X stages are class A,
biased at 40 uA, and run out of current at the peaks of a 40 uA input.

![THD against amplitude](thd_amplitude.png)
