* ------------------------------------------------------------------------------
* coil.spice    open coil placeholder for the behavioural tank
* ------------------------------------------------------------------------------
* The behavioural vco holds the whole resonator, so this coil only ties the
* centre tap to the tank at high resistance.

.subckt coil tank_p tank_n coil_ct vss coil_q=11
rp    tank_p  coil_ct  1meg
rn    tank_n  coil_ct  1meg
.ends coil
