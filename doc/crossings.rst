Crossings
=========

The sign-off corners put slow transistors with high-value passives and fast transistors with
low-value passives. The specification's ranges also allow the combinations below, so before the
corners counted as closed we ran each bench once at each of them. The configuration is
crossings/morrow_quad.toml, which includes signoff/morrow_quad.toml and adds the crossings as
corners. It lives outside signoff/, so CI leaves it out.

=============  =========  =======  ======  ========  ====
crossing       process    supply   temp    passives  iref
=============  =========  =======  ======  ========  ====
slow           ss         1.08 V   -40 C   wcs       9 uA
fast_hot_low   ff         1.08 V   85 C    bcs       11 uA
ss_bcs         ss         1.2 V    27 C    bcs       10 uA
ff_wcs         ff         1.2 V    27 C    wcs       10 uA
fs             fs         1.2 V    27 C    typical   10 uA
sf             sf         1.2 V    27 C    typical   10 uA
=============  =========  =======  ======  ========  ====

The slow crossing (slow and cold) is the sign-off's slow corner. The figures below come from one
run of ``make crossings`` (6.5 minutes on 8 cores) on the final design, with ccii_do, trim_bank
and quad_cap extracted and quad_bias and out_mirror as schematics, and no mismatch. The cascode headroom comes from ``make
cascode``, on the schematic. Each run's full output is in build/crossings/ after ``make
crossings``.

Results
-------

=========================  ======  ============  ======  ======  ======  ======
figure                     slow    fast_hot_low  ss_bcs  ff_wcs  fs      sf
=========================  ======  ============  ======  ======  ======  ======
code (margin)              4 (4)   22 (9)        23 (8)  5 (5)   13      13
phase at the code, deg     -90.34  -89.65        -89.91  -90.57  -90.53  -90.55
largest step, deg          1.59    1.52          1.57    1.72    1.68    1.65
function, deg              -90.34  -89.65        -89.91  -90.57  -90.53  -90.55
gain, lowest               0.986   0.971         0.982   0.983   0.982   0.982
gain, highest              1.093   1.119         1.113   1.093   1.100   1.102
gain, highest at 1.08 V    1.093   1.119         1.124   1.096   1.106   1.107
THD, dBc                   -50.9   -44.4         -45.0   -61.5   -57.2   -58.8
wake error, %              <1e-5   <1e-5         <1e-5   <1e-5   <1e-5   <1e-5
margin X1, deg             77.7    61.2          63.9    74.5    70.9    69.2
margin X2, deg             80.1    68.6          70.3    77.5    75.0    73.8
margin VCM, deg            84.6    81.1          78.4    83.5    81.1    80.8
margin mirror, deg         81.0    63.3          67.7    77.8    74.6    73.2
power-down at 85 C, uA     0.024   0.228         0.026   0.242   0.121   0.060
X2 against VCM, mV         0.43    0.06          0.25    0.13    0.18    0.23
ccii_do Iz1/Ix at 5 MHz    1.0028  1.0015        1.0027  1.0014  1.0022  1.0017
trim_bank R31/R0           1.706   1.842         1.855   1.898   1.891   1.870
quad_cap C, pF             5.59    4.58          4.58    5.59    5.09    5.09
cascode DC margin, mV      65      25            47      96      69      56
node A cascode peak, mV    -11     -47           -27     21      -7      -4
model against transistors  0.27    0.39          0.31    0.20    0.23    0.22
=========================  ======  ============  ======  ======  ======  ======

The row "gain, highest at 1.08 V" comes from the own row gain_high_low_supply, which signoff also
prints at each crossing with the supply moved to 1.08 V. At slow and fast_hot_low the supply is
already 1.08 V.

The model row (degrees, limit 1.5) was added after that run. It comes from the model bench alone at
each crossing (``signoff sim crossings/morrow_quad.toml model --corner CROSSING --samples 0``, one
run each), with the same design, and ``make crossings`` now includes it.

The wake error stands for both wake rows: the amplitude error is under 1e-5 % and the crossing
error under 0.001 ps everywhere.

Misses
------

The highest gain is at low supply. At fast_hot_low it first read 1.1216 against 1.12, so the case
became the own row gain_high_low_supply in signoff/morrow_quad.toml (the fast corner at 1.08 V),
and the design was mended until it read 1.1193 (doc/failures.rst, "Gain at 20 MHz on the extracted
core"). The same row, printed at ss_bcs with the supply moved to 1.08 V, reads 1.1236. That
combination (ss transistors, bcs passives, 27 C, 1.08 V) is allowed by the specification's ranges
but is not one of the crossings above or a sign-off corner, and it stands in signoff/pending as
crossing_gain_ss_bcs_low_supply. ``make crossings`` exits 0 and records this miss in
build/crossings/gain.ss_bcs.log with exit status 1.

The cascode headroom budget (50 mV above Vdsat) is missed in DC by the branch cascodes at
fast_hot_low (25 mV) and ss_bcs (47 mV), and the node A cascode runs near or below Vdsat at its
low peak at most corners (doc/failures.rst, "Node A cascode at the signal peak"). These are budget
figures of ours, not rows of the specification, and every row they protect (thd, gain, phase) is
met at those crossings, with THD at -44.4 and -45.0 dBc against -40 dBc.

In the first run of the crossings, before VCM got its own 2 pF, the function bench at ff_wcs read
-62 degrees: the output mirror fell into a limit cycle after wake-up. That failure and its fix are
in doc/failures.rst ("Output mirror limit cycle through the shared lines").
