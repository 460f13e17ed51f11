* Model bench: reference taps at every code, with the bus load of 16 columns
.include @HEADER@
.include @NETLIST@
@LEVELS@

* SUPPLY AND PINS
* The control section steps the code through the TRIM sources.
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Vtrim3 trim3_src 0 0
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k

* REFERENCE
Xreference trim0 trim1 trim2 trim3 en vref vdd 0 eggbit_reference

* VREF LOAD
* 16 column references sampling the bus (PRE_B low), each REFC carrying 15 fF
* of wire and a comparator in reset, and the route across the columns
Xrefc 0 0 vref refc vdd 0 eggbit_refc_x16
Cwire_refc refc 0 240f
Xsense refc vdd 0 outp outn vdd 0 eggbit_sense_x16
Cwire vref 0 20f

@CONTROL@
.end
