# Whole prescaler with its logic under d_cosim

The cosim bench (prescaler/cosim.py) simulates the prescaler on
transistors, with the extracted ring core and the other four blocks as
schematics, from power-up at tt, 2.45 GHz and 400 mV per phase. The RTL of
rtl/ runs in Icarus inside ngspice's d_cosim code model
(bench/cosim_logic.spice, bench/logic/cosim_top.sv) and drives the code
and inj_en pins through 100 ps bridges. rst_n is held low for 2 us after
the supply ramp starts and is then released, so the calibrator searches
the code with injection off, raises inj_en and the ring locks. The bench
also runs the lock bench's calibration (a sampled sweep of eight codes,
the bank fit and the calibrator against it in Icarus) for the model's
code.

## 1. Run

The run below was made on commit cac191d with one ngspice thread:

    /usr/bin/time -v make cosim

It took 118.6 CPU minutes (7040.8 s user, 76.6 s system) and 2 h 6 min
of wall time on the shared machine. The bench printed 111.8 CPU minutes
for the coupled transient (6.5 us, 719492 time points) and 6.3 for the
model's sweep. The layout and extraction that `make cosim` runs first
took the rest.

## 2. Figures

The bench printed the lines below (build/cosim/spec/cosim/tt/command.log).

    # trial code 32  count 379  kept 0  clk_out 569.716 MHz  model 562.764 MHz
    # trial code 16  count 425  kept 1  clk_out 638.776 MHz  model 636.406 MHz
    # trial code 24  count 401  kept 0  clk_out 601.111 MHz  model 597.572 MHz
    # trial code 20  count 411  kept 1  clk_out 616.009 MHz  model 615.762 MHz
    # trial code 22  count 405  kept 0  clk_out 606.327 MHz  model 606.790 MHz
    # trial code 21  count 407  kept 0  clk_out 610.551 MHz  model 610.943 MHz
    # reset released at 2.0001 us, inj_en at 6.2721 us
    # residual of code 21 from the run's frequency, model residual of code 21 from its own table
    # ngspice CPU minutes: model sweep 6.3, cosim 111.8
    search_us = 4.2718
    code = 21
    range_error = 0
    model_code = 21
    residual_pct = -0.3182
    model_residual_pct = -0.2542
    drift_deg = 0.777
    ratio = 4.00003

The figures are summarised in the table below.

| Figure | Cosim | Model |
|---|---|---|
| Search time, reset release to done | 4.2718 us | 4.2802 us |
| Code | 21 | 21 |
| range_error | 0 | 0 |
| Residual of code 21 against fin/4 | -0.318% | -0.254% |
| Drift over output edges 65 to 97 after inj_en | 0.777 deg | |
| fin over the output frequency in that window | 4.00003 | |

The calibrator took the same six trials and the same code as the model,
and the ring locked at fin/4. The cosim's residual is the clk_out
frequency of code 21 over its own 64-cycle window, and the model's is
the fitted table's. The search ended 8.4 ns (0.8 reference cycle) sooner
than in the model, because the release met the reference at another
phase.

## 3. Trial frequencies

Every window ran at a steady frequency (seven 100 ns pieces of each
window agree to 0.03%). The trials near the target agree with the model
to within 0.08%, while the first trials ran faster than the sampled
sweep gave them, as the table below shows.

| Code | Cosim | Model | Difference |
|---|---|---|---|
| 32 | 569.716 MHz | 562.764 MHz | +1.24% |
| 16 | 638.776 MHz | 636.406 MHz | +0.37% |
| 24 | 601.111 MHz | 597.572 MHz | +0.59% |
| 20 | 616.009 MHz | 615.762 MHz | +0.04% |
| 22 | 606.327 MHz | 606.790 MHz | -0.08% |
| 21 | 610.551 MHz | 610.943 MHz | -0.06% |

Codes 32 and 16 were measured directly by the sweep, 10 ns after 20.8 ns
of settling, with code 32 following codes 0 to 16. In the cosim, code 32
was on the pins from the first reference edge, so its low bits had never
been closed. Open bank plates remember how they were opened
(doc/notes/bank_open_plate_history.md), which can account for a part of
the difference. No run separated that from the sweep's start from a
settled bias with the ring kicked. The calibrated code did not depend on
it here.

## 4. Short runs

The coupling was first run short, with rst_n released at 200 ns and the
transient stopped at 1.2 us:

    signoff sim signoff/prescaler.toml cosim --corner tt --out build/cosim_proof --at release=2e-7 --at stop=1.2e-6

It ended as a short run must, with "cosim bench failed: no SEARCH line in
the search output". The trace held the release at 200.063 ns and one
trial (code 32, count 349, the ring still starting), and the code pins
read 32 and then 16, so the bridges carry the bits in order. This run
took about 53 CPU minutes (7 for the model's sweep, 46 for 1.2 us of
transient), because XSPICE lowers trtol from 7 to 1 whenever an A device
is present, which gave 255 time points a nanosecond against the 112 of
the other prescaler decks.

The same deck with `set xtrtol=7` ran to 1.0 us by hand in 15.2 CPU
minutes (110 points a nanosecond). It counted 349 for code 32 again, and
from 400 to 900 ns the clk_out frequency of every 100 ns piece agreed
with the first run to within 0.04%. The bench keeps xtrtol at 7.
