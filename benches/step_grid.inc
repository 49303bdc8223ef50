* time step through each regeneration window
* vgrid does nothing to the circuit. Its corners are breakpoints 50 ps apart
* from the start of each rising clk edge (start_delay + 49.5 ns + k x 100 ns)
* to 2.5 ns after it, so the step stays at 20 ps or less while the latch
* regenerates (about 0.2 ns at tt). With the 0.5 ns step alone the trapezoidal
* rule flipped near-trip decisions. The corners sit 25 ps off those of clk,
* because two sources' breakpoints at one time left ngspice a step of 6e-24 s
* at a 5 ps maximum step, which it rejected as too small.
vgrid grid 0 pwl(0 0 49.525n 0 49.575n 0 49.625n 0 49.675n 0 49.725n 0 49.775n 0 49.825n 0 49.875n 0
+ 49.925n 0 49.975n 0 50.025n 0 50.075n 0 50.125n 0 50.175n 0 50.225n 0 50.275n 0 50.325n 0
+ 50.375n 0 50.425n 0 50.475n 0 50.525n 0 50.575n 0 50.625n 0 50.675n 0 50.725n 0 50.775n 0
+ 50.825n 0 50.875n 0 50.925n 0 50.975n 0 51.025n 0 51.075n 0 51.125n 0 51.175n 0 51.225n 0
+ 51.275n 0 51.325n 0 51.375n 0 51.425n 0 51.475n 0 51.525n 0 51.575n 0 51.625n 0 51.675n 0
+ 51.725n 0 51.775n 0 51.825n 0 51.875n 0 51.925n 0 51.975n 0 52.025n 0 52.075n 0 52.125n 0
+ 52.175n 0 52.225n 0 52.275n 0 52.325n 0 52.375n 0 52.425n 0 52.475n 0 52.525n 0 100n 0) td={start_delay} r=0
rgrid grid 0 1g
