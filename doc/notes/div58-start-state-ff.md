# div58 check: operating point of a start state at ff

The div58 block check starts the counter from each of its 8 states at 3 GHz by setting the three state nodes with .ic, and then counts clock edges between q edges.

## What failed

With junction areas on every device, `make blocks CORNER=ff` stopped in the div58 deck. The operating point of start state 5 failed through gmin and source stepping, ngspice reported "Timestep too small; initial timepoint: trouble with node ck", and the check raised an error. States 0 to 4, 6 and 7 ran, and so did every state at tt and ss. The same deck with the netlist of div58 from before the junctions found the operating point of state 5 at ff.

## Cause

The divider is not at fault. The plain Newton attempt on this start needs more than its default 100 iterations once the junctions are in, and gmin and source stepping from there do not recover. With `itl1=1000` alone the operating point is found. `rshunt=1e9` and `noopiter` also worked, but rshunt loads every node, including the dynamic nodes of the TSPC stages.

## Fix

The deck sets `itl1=1000`. Only the iteration limit of the operating point changes. The circuit and the tolerances stay as they were.

## Runs

`python3 bench/blocks/run.py div58 --corner <tt|ss|ff>`, schematic, wire load x1, no mismatch. At every corner each nsel divides by 5 to 8 at 1.5, 2.4 and 3 GHz, and all 8 start states reach the divide-by-5 loop. The supply power at 2.4 GHz and nsel 3 is 4.8 µW at tt, 4.3 µW at ss and 5.7 µW at ff.

The same check decks, run at ss with higher input frequencies, show the margin that is left with the junctions. div58 divides correctly at 5 GHz at every nsel, and div2 toggles at 11 GHz.
