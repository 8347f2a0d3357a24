*------------------------------------------------------------------------------
* fixture.spice   resonator, package and sources shared by the testbenches
*------------------------------------------------------------------------------

*---- package of one resonator pin --------------------------------------------
* pad and ESD, two bond wires in parallel, board capacitance
.subckt pin_package chip board vss
cpad chip vss 0.5p
lbond chip bond 0.75n
rbond bond board 0.1
cboard board vss 0.5p
.ends pin_package

*---- SAW resonator, BVD model ------------------------------------------------
* Figures from Table 2.1 of "Study on a Low Power Voltage-Controlled SAW
* Oscillator and its Negative-Resistance Analysis".
* vstart holds istart/(w Cs) across Cs until t = 0 and then releases it, so
* the run starts with istart peak of motional current without an initial
* condition that would skip the operating point.
.subckt saw_resonator a b istart=0
co a b 2.79p
rs a m1 12.89
ls m1 m2 35.308u
cs m2 m3 1.853f
vstart m3 b pwl(0 {istart*35.308u*3910.062e6} 10p 0)
.ends saw_resonator

*---- resonator with the motional arm removed ---------------------------------
.subckt saw_static a b
co a b 2.79p
.ends saw_static

*---- reference current, 20 uA with 10 Mohm of source resistance ---------------
.subckt iref_source vdd out
iref vdd out 20u
rpar vdd out 10meg
.ends iref_source

*---- static logic level through 100 ohm --------------------------------------
.subckt logic_level out vss level=0
vlevel drive vss {level}
rdrive drive out 100
.ends logic_level
