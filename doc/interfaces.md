# Cell interfaces

Every leaf cell is a device list in `cells/NAME.dev`, from which `tools/mksch.py` writes the xschem schematic
`cells/NAME.sch` and its symbol `cells/NAME.sym` (`make schematics`). `make netlists` has xschem netlist each
schematic into `build/netlist/NAME.spice`, one `.subckt` a cell. Levels above the leaf cells are hand-written
SPICE in `spice/`. Benches are Python scripts in `benches/` that run plain ngspice decks through `leytra.sim`.

## Device lists

```
# comment
ports: dp dn ckp ckn qp qn avdd avss vbias
params: units=4 rl=3u
Q1 npn13G2 C=qn B=dp E=tail S=avss Nx=2     ; reason for the size, shown beside the device
R1 rppd P=avdd M=qn body=avss w=1u l='rl'   ; 300 mV swing at 1 mA
X1 cml_latch dp=a dn=b ... units=2          ; another cell of the project
```

Pins are the kit symbol's pin names (npn13G2: C B E S; rppd: P M with `body=`; cap_cmim: c0 c1; sg13_lv_nmos and
sg13_lv_pmos: D G S B). Every rppd has `body=avss`. MOS junction areas and perimeters are written into the
schematic by the generator from w and ng, as the kit's model computes them for a plain layout. Parameters are used
in expressions in single quotes (`Nx='units'`). Estimated wire loads are cap_cmim devices to avss on the nets
that carry them, with the reason "estimated wire load".

## Levels

| Level | Common mode | Swing | Where |
|---|---|---|---|
| CML | high level at AVDD25, low about 0.3 V below | about 0.6 Vppd | every data and clock port between cells |
| shifted | one Vbe below CML (emitter follower) | as CML | clock pairs of latches, inside a cell |
| CMOS | 0 to DVDD12 | rail to rail | PI controls, converter outputs, tree |

Ports between cells are CML unless this table says otherwise. A latch's clock pair takes the shifted level, so
each cell that clocks latches carries its own clock followers.

## Bias

Every CML tail mirrors the bench reference through `vbias`, the base voltage of the tail unit. A tail unit is an
npn13G2 with Nx=1 and an emitter resistor rppd w=1u l=1u b=0 (about 330 ohm, 80 mV) to avss, and carries 0.25 mA. A
tail of k units is an npn13G2 with Nx=k (k at most 10; more units take parallel devices) over the same resistor
with m=k. No tail is referred to AVDD25 through a resistor. The emitter resistor is kept small because a latch
tail sits two Vbe below AVDD25, and at slow_cold a larger drop would put its Vbc above +0.35 V.

## Ports

| Cell | Ports (in order) | Notes |
|---|---|---|
| pad_esd | pad core avdd avss | kit ESD diodes and pad metal, 200 fF in all |
| rx_term | inp inn vtt avss | 2 x 50 ohm rppd to vtt (AVDD25) |
| ctle | inp inn outp outn avdd avss vbias | outputs drive the quad's data pairs directly |
| bias | iref vbias avdd avss | iref takes the bench's 100 uA |
| decap_avdd | avdd avss | damped cap_cmim |
| decap_dvdd | dvdd dvss | damped cap_cmim |
| cml_latch | dp dn ckp ckn qp qn avdd avss vbias | params units, rl; clock at the shifted level |
| clock_follower | inp inn outp outn avdd avss vbias | CML in, shifted out |
| sampler_quad | inp inn cki_p cki_n ckq_p ckq_n d0p d0n e0p e0n d1p d1n e1p e1n ckrt_p ckrt_n avdd avss vbias | ckrt is the retimer's tap of the local I buffer, at the shifted level |
| retimer | d0p d0n e0p e0n d1p d1n e1p e1n ckp ckn r0p r0n s0p s0n r1p r1n s1p s1n avdd avss vbias | ck from ckrt (shifted); r0, s0, r1, s1 are D0, E0, D1, E1 on Ib |
| clock_input | inp inn outp outn avdd avss vbias | terminates the bench's 50 ohm line; limited slew |
| pi_slice | iap ian qap qan th0 ... th15 g0 g1 wclk outp outn avdd avss dvdd dvss vbias | th, g, wclk CMOS |
| pi_latch | d write write_b q qb dvdd dvss | control latch of the slice, written by one pulse |
| pi_pulse | wclk write write_b dvdd dvss | write pulse on the rising edge of wclk |
| clock_buffer | inp inn outp outn avdd avss vbias | one per destination |
| divider | ckp ckn c4p c4n c2p c2n avdd avss vbias | 8 to 4 to 2 GHz |
| demux_4g | dp dn ckp ckn ap an bp bn avdd avss vbias | MS branch a, MSS branch b |
| demux_2g | dp dn ckp ckn ap an bp bn avdd avss vbias | as demux_4g |
| cml_to_cmos | inp inn out avdd avss dvdd dvss vbias | out CMOS; vbias is not used inside |
| tree_latch | d ck ckb q qb dvdd dvss | static latch of the tree, open while ck is high |

## Hand-offs to the logic

These rules are what the logic's flow constraints must carry (doc/logic.md describes the logic). The tree's outputs change
2.28 to 3.37 ns after a rising edge of ck250 at typ (tree bench), so the logic captures them on the rising edge
of its 250 MHz clock with the measured minimum and maximum delays as input delays, never on an edge near the
change. The interpolator controls are launched by the logic on the falling edge of the word clock, so that the
slices' write pulse on the rising edge of wclk (75 to 145 ps after it, 183 to 367 ps wide) sees settled bits.
The slices take the logic's word_clk_o as wclk.
The flow's constraints take the slices' pulse timing and the tree's output delays from the benches at each
corner.
