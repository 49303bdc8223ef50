* time step through each regeneration window
* vgrid does nothing to the circuit. Its corners are breakpoints 50 ps apart
* from the start of each rising clk edge (start_delay + 49.5 ns + k x 100 ns)
* to 2.5 ns after it, so the step stays at 20 ps or less while the latch
* regenerates (about 0.2 ns at tt). With the 0.5 ns step alone the trapezoidal
* rule flipped near-trip decisions.
vgrid grid 0 pwl(0 0 49.50n 0 49.55n 0 49.60n 0 49.65n 0 49.70n 0 49.75n 0 49.80n 0 49.85n 0
+ 49.90n 0 49.95n 0 50.00n 0 50.05n 0 50.10n 0 50.15n 0 50.20n 0 50.25n 0 50.30n 0 50.35n 0 50.40n 0
+ 50.45n 0 50.50n 0 50.55n 0 50.60n 0 50.65n 0 50.70n 0 50.75n 0 50.80n 0 50.85n 0 50.90n 0 50.95n 0
+ 51.00n 0 51.05n 0 51.10n 0 51.15n 0 51.20n 0 51.25n 0 51.30n 0 51.35n 0 51.40n 0 51.45n 0 51.50n 0
+ 51.55n 0 51.60n 0 51.65n 0 51.70n 0 51.75n 0 51.80n 0 51.85n 0 51.90n 0 51.95n 0 52.00n 0 52.05n 0
+ 52.10n 0 52.15n 0 52.20n 0 52.25n 0 52.30n 0 52.35n 0 52.40n 0 52.45n 0 52.50n 0 100n 0) td={start_delay} r=0
rgrid grid 0 1g
