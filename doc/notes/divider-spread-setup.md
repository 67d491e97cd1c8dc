# Divider: late changes of P and S

## What failed

The first version of the divider bench's spread run placed its late entries a fixed time before the next load, the latest 40 ps before it. At tt, the change from N = 13 to 16 reached the counters' pins 37 ps before the loading pclk edge, and that period counted 20 clock periods instead of 16. p1 was taken at its old level and p2, p3 and s at their new ones (P = 10). In the same run, changes 53 ps and 77 ps before the load were loaded correctly, and so was every change 13 to 47 ps after the fb edge.

## Cause

A setup violation of the program counter, not a hold race at the load. p1 reaches its flop through the next-state gate, and the flop's first stage must settle before pclk rises. 37 ps at the pins is not enough for that path at tt, while 53 ps is. The early changes have margin, because fb itself rises 52 to 96 ps after the loading pclk edge.

## Fix

No circuit change. The logic registers p and s on the fb rising edge, so they change a flop delay after fb and are loaded at least nine clock periods later (over 1.2 ns at the top frequency at ff). The spread run now times its late entries back from the next load in clock periods, the latest half a clock period before it (69 to 95 ps over the corners), which covers the last pclk cycle, the one in which terminal count selects p. The setup found here (between 37 and 53 ps at tt) stays far inside the time the logic leaves.

## First full bench run

The first run of the whole bench at tt (run ssc-div-tt-first, schematic) gave no figure for either divider row. That run and copies of its deck showed three faults:

- The clock period for the spread run was read from a vector of the first transient's plot, which ngspice no longer finds after later transients. It now comes from the string variable that the sweep already uses.
- The operating point of the spread run did not converge. The ramp that times late entries charges while fb is low, and at DC nothing but the 1 GOhm shunt discharges it, so it headed for a megavolt. Both ramps now wait for arm (200 ps) before they charge.
- `stop when` reads v(index), which was not saved. ngspice then printed an error at every step and ran to the end of the transient. It is saved now.

ngspice may report the stop itself as too many iterations without convergence, after "condition met". The data up to the stop are complete, and signoff does not count the line as an error.

## Length of the run

The first table had 16 judged periods and ran for 253 clock periods at tt. In a copy of the deck with only that transient it took 147 s, against 9.5 min for the sweep of the first full run at about the same machine load. Scaled to the 23 minutes of the divider bench in CI, that is about 6 minutes a corner.

A table of six judged periods (87 clock periods, with S also changed alone from 10 to 11) met the row at tt in run ssc-div-tt-six. Its spread transient took 65 s after a sweep of 556 s, and the sweep of the unchanged bench took 555 s in run ssc-div-main-tt just after it. That is 12% more, or 2.7 minutes at CI load. The table now holds five judged periods (76 clock periods). Every P is still loaded on the fly, and every program bit and S still changes in both directions, at early and late change times. In run ssc-div-tt the spread transient took 46 s after a sweep of 551 s, 8% more, or about 2 minutes at CI load (1.9 at tt and 2.1 at ff, scaled from the CI times of 23.1 and 25.4 minutes). The sweep took as long as in the unchanged bench, so the idle sources of the spread sequence cost nothing measurable.
