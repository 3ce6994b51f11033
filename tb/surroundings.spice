* morrow-quad bench surroundings
* Every bench that uses the macro as it is includes this file. It needs the
* parameters vdd and iref (from the corner) and sets defaults for the rest.

.param fin=5e6 iamp=20e-6 code=16 load_fraction=0.5

* supplies
VVDD vdd 0 {vdd}
VVSS vss 0 0

* reference: PMOS mirror from VDD, its diode side fed from the reference generator's own supply
VREFSUP refsup 0 {vdd}
IREFGEN refdiode 0 {iref}
XMREFD refdiode refdiode refsup refsup sg13_lv_pmos w=4u l=2u ng=1
XMREFO iref refdiode vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* excitation: sine current with the cascoded DAC's output impedance
IEXC 0 exc SIN(0 {iamp} {fin}) AC 1
REXC exc 0 1meg
CEXC exc 0 1p
VIIN exc iin 0

* load: the next stage's input
VIOUT load iout 0
RLOAD load mid 1k
VMID mid 0 {load_fraction*vdd}
CLOAD load 0 0.5p

* trim code from vdd through 500 Ohm
VTRIM0 trim0_drive 0 {vdd*(floor(code/1)-2*floor(code/2))}
VTRIM1 trim1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
VTRIM2 trim2_drive 0 {vdd*(floor(code/4)-2*floor(code/8))}
VTRIM3 trim3_drive 0 {vdd*(floor(code/8)-2*floor(code/16))}
VTRIM4 trim4_drive 0 {vdd*(floor(code/16)-2*floor(code/32))}
RTRIM0 trim0_drive trim0 500
RTRIM1 trim1_drive trim1 500
RTRIM2 trim2_drive trim2 500
RTRIM3 trim3_drive trim3 500
RTRIM4 trim4_drive trim4 500

* PD from vdd through 500 Ohm; each bench defines VPD pd_drive 0 ...
RPD pd_drive pd 500

XDUT vdd vss iref pd trim0 trim1 trim2 trim3 trim4 iin iout morrow_quad
