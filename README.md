<!-- ------------------------------------------------------------------------------
     README.md    meiro-quad clock IP, overview and results
     ------------------------------------------------------------------------------ -->

# meiro-quad

meiro-quad is the clock IP of a serial-link receiver in SKY130. It is a 4.0 GHz
integer-N LC charge-pump PLL (N = 32, reference 121.9 to 128.1 MHz) whose CML
quadrature divider gives four 2 GHz phases to four quarter-rate lanes at
8 Gb/s each. The loop filter is dual-path and summed in the tank's
capacitance: an integral pump charges Cz, which tunes a Z varactor branch, and
a proportional pump of eight times the current drives Rp in parallel with Cp,
referred to vcm, which tunes a P varactor branch in the same tank. No summing
amplifier and no large integrating capacitor is needed. The supply is 1.8 V
+-5 % and the junction temperature -40 to 125 C.

## 1 Block diagram

```
 ref_in -> ref_buffer -ref_buf-> pfd -up/dn-> charge_pump -iz (1 unit)--> Cz ------------vz--> vco Z branch
              | ref_half           ^   | late        +-ip (8 units)--> Rp || Cp to vcm --vp--> vco P branch
              v                    | fb                                                        | tank_p/tank_n <- coil (pi model)
         logic (later) <-- tap -- feedback_divider (CML /2, TSPC /16, /2 tap) <----------------+
                                                                                               v
                                  phase_generator (CML /2 I/Q, 4 CML-to-CMOS) -> clk0/90/180/270 -> lane spines
 bias (beta-multiplier): i_cp, i_tail, i_cml_q, i_cml_fb, i_cmp, v_var, v_clk, v_swing
```

Each analog block is one hand-written SPICE subcircuit in `blocks/`, with the
reason for each size beside the device. `blocks/pll.spice` joins them with
the estimated wire loads between blocks, and holds the clock core (oscillator,
coil, both dividers, tank wires and lane spines) that the oscillator bench and
the loop bench share. `behavioural/` holds a behavioural stand-in for every
block with the same ports, used to close the loop before the transistors and
as the start of the model.

## 2 Results

RESULTS_TABLE

## 3 Loop design

LOOP_DESIGN

## 4 Sign-off

The project needs the `signoff` command of this machine, with ngspice 45, the
SKY130 kit under `$PDK_ROOT`, tclsh with tcllib, and make. `signoff/meiro_quad.toml`
includes the locked limits (`signoff/meiro_quad.limits.toml`, a copy that is
never edited here) and defines the benches. Only `SIGNOFF PASS`, the last line
of `signoff run`, is signed off. While rows stay open the run ends in
`SIGNOFF OPEN`, and every open row is listed with its reason in
`signoff/pending`, which CI prints.

The two commands are:

| Command | What it runs |
|---|---|
| `make` | the whole transistor loop at typical (`signoff sim signoff/meiro_quad.toml loop --corner tt`), ending in its figures |
| `make test` | the measurement scripts' tests (tcltest), then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what it uses and calls `make test`. Other targets are
`make vco` (the oscillator bench at typical), `make bringup` (the loop on
behavioural blocks, then one block group at a time on transistors) and
`make plots` (the PNG files in `doc/img`, made by `doc/plots.tcl` from the
typical runs of the two benches).

## 5 Benches

BENCHES

## 6 Documents

`doc/design_review.rst` tracks the plan review's findings and their cover,
and `doc/failures.rst` keeps every design failure met on the way with its
cause and fix.
