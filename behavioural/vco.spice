* ------------------------------------------------------------------------------
* vco.spice    quadrature-integrator oscillator driving the tank
* ------------------------------------------------------------------------------

* Band, Kz and Kp are the oscillator bench's figures at typical with both
* dividers on the tank. The stand-in has no varactor gates to settle, so
* var_settle is left unconnected.

.subckt vco vz vp band0 band1 band2 band3 tail0 tail1 tail2 tail3 det_reset
+ var_settle i_tail i_cmp v_swing v_var tank_p tank_n coil_ct swing_ok vdd vss
+ f_top=4.35g f_step=50meg kz=459meg kp=34.7meg v_cm=0.7 v_peak=0.5
+ a_rate=1g c_int=1p v_soft=0.1

* bias current loads
rtail    i_tail   vdd  20k
rcmp     i_cmp    vss  20k
rswing   v_swing  vss  45k

* band code, higher code lower frequency
bcode    code     vss  v = 0.5*(1 + tanh((v(band0, vss) - v(vdd, vss)/2)/v_soft))
+                        + 1.0*(1 + tanh((v(band1, vss) - v(vdd, vss)/2)/v_soft))
+                        + 2.0*(1 + tanh((v(band2, vss) - v(vdd, vss)/2)/v_soft))
+                        + 4.0*(1 + tanh((v(band3, vss) - v(vdd, vss)/2)/v_soft))

* frequency in GHz
bfreq    freq     vss  v = (f_top - f_step*v(code)
+                          + kz*(v(vz, vss) - v(vdd, vss)/2)
+                          + kp*(v(vp, vss) - v(vdd, vss)/2))/1g

* ==============================================================================
* Quadrature integrators
* ==============================================================================
* x' = -w y + a (1 - x^2 - y^2) x and y' = w x at unit amplitude. The phase is
* carried by the bounded pair (x, y) because ngspice's relative error control
* loses the frequency on a phase node that grows without limit. The start term
* holds y at 1 in the operating point, so the oscillator starts at full swing.

bx       vss      x    i = c_int*(2*pi*1g*v(freq)*((time > 0 ? 0 : 1) - v(y))
+                          + a_rate*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by       vss      y    i = c_int*2*pi*1g*v(freq)*v(x)
cx       x        vss  {c_int}
cy       y        vss  {c_int}

* Leak on y keeps the first operating-point iteration nonsingular while freq is
* still zero. Its damping (500 per second) is far below the amplitude loop.
rleak    y        vss  1g

* ==============================================================================
* Tank drive
* ==============================================================================

btank_p  drive_p  vss  v = v_cm + v_peak*v(x)
btank_n  drive_n  vss  v = v_cm - v_peak*v(x)
rtank_p  drive_p  tank_p   20
rtank_n  drive_n  tank_n   20

* centre tap at the tank common mode
bct      drive_ct vss  v = v_cm
rct      drive_ct coil_ct  1k

* swing always good
rswing   swing_ok vdd  1k
.ends vco
