* pfd_late.sp    lock flag with aligned, leading and lagging feedback
* ------------------------------------------------------------------------------

.param vdd  = 1.8
.param skew = 0

* ------------------------------------------------------------------------------
* Supply and clocks
* ------------------------------------------------------------------------------

vdd          vdd      0        {vdd}

* 125 MHz reference and feedback through kit drivers
vref_src     ref_src  0        pulse(0 {vdd} 4n        100p 100p 3.9n 8n)
vfb_src      fb_src   0        pulse(0 {vdd} {4n+skew} 100p 100p 3.9n 8n)
xref_drive   ref_src  0 0 vdd vdd ref_buf  sky130_fd_sc_hd__buf_2
xfb_drive    fb_src   0 0 vdd vdd fb       sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Detector and pump gate loads
* ------------------------------------------------------------------------------

xdut         ref_buf fb vdd up upb dn dnb late vdd 0 pfd

* one enable-gate input of the pump and 100 um of wire on each output
cload_up     up       0        20f
cload_upb    upb      0        20f
cload_dn     dn       0        20f
cload_dnb    dnb      0        20f
cload_late   late     0        10f

.options method=trap
.save v(late) v(vdd) v(up) v(dn)

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The flag is read 9.5 cycles after start, after the reference sample and before
* the next feedback sample of the lagging case.
.control
set num_threads=1

alterparam skew=0
reset
tran 20p 80n
meas tran late_level_locked find v(late) at=79.5n
meas tran supply_locked find v(vdd) at=79.5n
let late_locked = late_level_locked gt 0.5*supply_locked
print late_locked

alterparam skew=-3n
reset
tran 20p 80n
meas tran late_level_leads find v(late) at=79.5n
meas tran supply_leads find v(vdd) at=79.5n
let late_fb_leads = late_level_leads gt 0.5*supply_leads
print late_fb_leads

alterparam skew=3n
reset
tran 20p 80n
meas tran late_level_lags find v(late) at=79.5n
meas tran supply_lags find v(vdd) at=79.5n
let late_fb_lags = late_level_lags gt 0.5*supply_lags
print late_fb_lags

.endc

.end
