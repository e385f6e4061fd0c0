* Differential tank coil, pi model
.subckt coil p n vss ltot=0.92n csub=22f
* The kit has no inductor, so the coil is a pi model. Most of the loss sits in the series
* resistor and a fifth in the substrate resistors. The factor 1.28 absorbs the shunt
* capacitance, so that the differential Q at 7.8 GHz equals coil_q.
.param wq=2*3.14159265*7.8e9*ltot
.param rser=wq/(1.28*coil_q)
.param rsub=2.5*coil_q*wq

* series branch
lser p mid {ltot}  ; 1 nH before layout, cut by 8 % for the 32 fF that the drawn bank and blocks add to the tank
rser mid n {rser}  ; 3.2 ohm at coil_q of 11

* substrate at each end
csub_p p vss {csub}  ; about 200 um octagon over field oxide
rsub_p p vss {rsub}  ; 1.24 kohm at coil_q of 11
csub_n n vss {csub}  ; as csub_p
rsub_n n vss {rsub}  ; as rsub_p
.ends coil
