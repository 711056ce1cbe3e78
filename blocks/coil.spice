* ------------------------------------------------------------------------------
* coil.spice    Centre-tapped tank coil pi model
* ------------------------------------------------------------------------------
* The PDK has no inductor model, so the coil is written with ideal elements.
* It stays outside every drawn cell and is instanced in the top netlist only.

.subckt coil tank_p tank_n coil_ct vss coil_q=11

* ==============================================================================
* Series branch
* ==============================================================================
* Each half is 0.6 nH, so the differential inductance is 1.2 nH. The series
* loss of a half is 2*pi*4GHz*0.6nH/coil_q (1.37 ohm at coil_q = 11).

.param omega_ref  = {2*3.14159265*4e9}
.param l_half     = 0.6n
.param r_half     = {omega_ref*l_half/coil_q}

l_p      tank_p    series_p  {l_half}
r_p      series_p  coil_ct   {r_half}
l_n      coil_ct   series_n  {l_half}
r_n      series_n  tank_n    {r_half}

* ==============================================================================
* Shunt to substrate
* ==============================================================================
* 15 fF of oxide and 150 ohm of substrate at each end load the tank with about
* 47 kohm in parallel at 4 GHz, far above the 330 ohm of the series loss.

c_ox_p   tank_p    sub_p     15f
r_sub_p  sub_p     vss       150
c_ox_n   tank_n    sub_n     15f
r_sub_n  sub_n     vss       150

.ends coil
