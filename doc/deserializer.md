# Deserializer

The deserializer takes the retimer's four 8 Gb/s streams (r0, s0, r1, s1, all launched on Ib) and the PI I clock
from its clock_buffer, and gives sixteen 2 Gb/s lines and the 2 GHz clock to the CML-to-CMOS converters. It is the
SPICE level `spice/deserializer.spice` over three leaf cells: divider, demux_4g (four) and demux_2g (eight). Every
latch is the project's cml_latch, and every cell carries its own clock_follower, because a latch clock pair takes the
shifted level.

## Cells

| Cell | Contents | Latch tail | Load rl | Current at typ |
|---|---|---|---|---|
| divider | follower (3 units), 8 to 4 GHz toggle, follower (1 unit), 4 to 2 GHz toggle | 6 units, then 2 | 1.05u, then 3.7u | 5.99 mA |
| demux_4g | follower (1 unit), MS branch a, MSS branch b | 2 units | 3.7u | 2.99 mA |
| demux_2g | as demux_4g | 1 unit | 7.8u | 1.74 mA |

The load resistors give about 255 mV of single-ended swing at typ. We stayed below the 280 mV of the first cut
because a latch's data pair sees its own swing as Vbc, and rppd is 10% higher at the wcs corner. The first toggle
runs at 1.5 mA a latch rather than 1 mA because its clock-to-output delay sits directly in demux_4g's hold margin
(at 1 mA the margin was 18.7 ps at slow_hot).

The estimated wire loads sit on the driving side: 19 fF a side on c4 (route to four demux_4g), 29 fF a side on c2
(route to eight demux_2g and the clock converter), 6 fF on each shifted clock net and 9 fF on each demux output.

## Timing

The first toggle changes c4 on the rising edge of ck (PI I). The retimer launches on Ib, so demux_4g samples its
stream half an 8 GHz period after the stream changes, plus the divider and follower delays. Both demux branches
change their outputs on the rising edge of their clock: branch a is master-slave and catches the bit at the rising
edge, and branch b is master-slave-slave and catches the bit at the falling edge before it.

The second toggle changes c2 on the falling edge of c4, opposite the launch edge of demux_4g, so demux_2g samples
its input half a 4 GHz period after it changes. The demux_2g lines change on the rising edge of c2, and the tree
captures them on its falling edge.

The dividers have no reset. Benches start both toggles from a set state with `.ic` on c4, c2 and the two master
outputs (c4 and c2 high, each master holding the opposite). The first c4 edge then follows the first clock edge by
one clock-to-output delay. Without the `.ic` the divider at typ still started in our run, but from a state of its
own choosing and with runt edges in the first 0.3 ns (two c4 crossings 22 ps apart, three c2 crossings within
90 ps), so a lane run must keep the `.ic`.

## Bit map

Line o(4s+j) carries slot j of stream s, where slot 0 is the earliest of the four bits of that stream in one 2 GHz
word. Where a line comes from is fixed by the structure, and only the first stream bit of a word depends on the
start state of the dividers.

| Stream | Slot 0 | Slot 1 | Slot 2 | Slot 3 |
|---|---|---|---|---|
| r0 (D0) | o0 | o1 | o2 | o3 |
| s0 (E0) | o4 | o5 | o6 | o7 |
| r1 (D1) | o8 | o9 | o10 | o11 |
| s1 (E1) | o12 | o13 | o14 | o15 |

Slot 0 is branch b of the demux_2g fed by branch b of demux_4g, slot 1 is branch b of the demux_2g on branch a,
slot 2 is branch a on branch b, and slot 3 is branch a on branch a. Recall that the retimed edge streams arrive one
8 GHz period after their data, which the map in the RTL package absorbs.

## Bench

`python3 benches/demux.py --corner CORNER` runs three parts in build/run/CORNER/demux. The divider runs alone from
its `.ic` with the real loads on its outputs (four and eight clock_follower copies and one cml_to_cmos), and must
give c4 on every second rising clock edge and c2 on every second falling c4 edge from the first edge. Each demux's
input latch is then characterized: copies of the cell see a data step at a range of times before the same clock
edge, and the capture offset is how long before the clock crossing at the latch pins the data must cross to be
caught (the 50% point, to within 1 ps). Last, the deserializer runs for 6 ns with four PRBS7-derived streams
(0.3 V through 50 ohm, 20 ps edges) launched on the Ib edge of a bench 8 GHz clock and its outputs loaded by the
real cml_to_cmos. The lines are read at each falling edge of c2 after 1.2 ns and every stream must follow the map
with one common lag.

A stage's setup margin is the shortest time from a data crossing to the next capturing clock crossing at the latch
pins, less the capture offset. The hold margin is the shortest time from a capturing clock crossing to the next data
crossing, plus the capture offset. Note that the bench launches its streams exactly on Ib, while the real retimer
adds its clock-to-output delay, which moves demux_4g's sampling point toward the middle of its bit. The bench
figure for demux_4g hold is therefore the harsher one.

The bench also prints the smallest Vce of the tails and clock pairs and of all devices, the largest Vce and the
largest Vbc over every npn13G2 in the deserializer, after the first 0.3 ns.

## Results

Schematic with estimated wire loads, from benches/demux.py. The slow_cold column was run with the first toggle
still at 1 mA (4 units) and its follower at 2 units, before the change described under Cells.

| Figure | typ | slow_hot | slow_cold |
|---|---|---|---|
| divider c4 delay after ck (max) | 20.6 ps | 26.3 ps | 25.2 ps |
| divider c2 delay after c4 falling (max) | 40.5 ps | 51.2 ps | 45.6 ps |
| deserializer current | 31.9 mA | 30.9 mA | 31.6 mA |
| bits checked, wrong | 144, 0 | 144, 0 | 144, 0 |
| demux_4g capture offset | 1.5 ps | 0.35 ps | 4.7 ps |
| demux_4g setup, hold margin | 91.8 ps, 33.0 ps | 102.3 ps, 22.4 ps | 93.3 ps, 31.5 ps |
| demux_2g capture offset | 14.0 ps | 16.3 ps | 17.9 ps |
| demux_2g setup, hold margin | 128.7 ps, 120.5 ps | 132.2 ps, 116.6 ps | 127.2 ps, 121.8 ps |
| output window at the falling c2 edge (setup, hold) | 215.4 ps, 284.2 ps | 205 ps, 294.5 ps | 212.5 ps, 287.1 ps |
| smallest Vce, tails and clock pairs | 0.641 V | 0.597 V | 0.442 V |
| smallest Vce, any device | 0.393 V | 0.295 V | 0.426 V |
| largest Vce | 1.372 V | 1.275 V | 1.153 V |
| largest Vbc | 0.300 V | 0.307 V | 0.428 V (a tail) |

fast_cold was not run. The largest Vce there is expected near 1.5 V (typ plus the 0.125 V of extra supply).

At slow_cold the tails of the demux_2g latches reach a Vbc of 0.43 V, above the 0.35 V rule, while their Vce stays
at 0.44 V. The stack (one follower Vbe, one clock pair Vbe, then the tail) belongs to cml_latch and clock_follower,
so the fix lies in those cells or in the bias level and not in the deserializer.

The four demux_4g take 9.9 mA in their latches against the 9 mA row, because two tail units give 0.5 mA and not
0.45 mA. With the divider at 6.0 mA of its 6.7 mA and the demux_2g latches at 9.9 mA of 10 mA, the three rows
together are 0.1 mA over. The twelve demux followers add 6 mA to the clock follower row.
