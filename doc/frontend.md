# Receive front end

The input path is short on purpose. Each pad goes through the kit's ESD diodes straight onto a 50 ohm rppd
termination to AVDD25, and the same node is the base of one side of the CTLE. There is no input follower and no
output follower, so the CTLE collectors are the data inputs of the sampler quad's four master latches. The spice
level `spice/frontend.spice` holds two pad_esd cells, rx_term and ctle.

The link is DC coupled. The far-end driver sinks its current through our termination, so an input sits at AVDD25
when its side is idle and 200 mV lower when it carries the current. The input common mode is about 100 mV below
the rail, and the CTLE pair has to live with bases that close to AVDD25.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| pad_esd | pad core avdd avss | diodevdd_2kv and diodevss_2kv on core, a 2 ohm rppd strap from pad to core, cap_cmim for the pad metal on pad |
| rx_term | inp inn vtt avss | one rppd of w=4u l=0.5u per side to vtt |
| ctle | inp inn outp outn avdd avss vbias | Nx=2 pair, 60 ohm loads, split tails of 10 units each behind 60 ohm, RS of 126 ohm and CS of 0.8 pF between the emitters |
| bias | iref vbias avdd avss | reference device, beta helper and its standing current, compensation cap on the helper's base |
| decap_avdd | avdd avss | 3 nF of cap_cmim (2220 units of 30u x 30u) behind 0.36 ohm of rppd |
| decap_dvdd | dvdd dvss | 1 nF of cap_cmim (740 units) behind 0.6 ohm of rppd |

The kit's bondpad model is empty, so the pad metal is a cap_cmim sized to bring the whole pad to 200 fF at 8 GHz
with the diodes biased at the input level. The strap exists because a device list cannot short two ports; at
2 ohm it is far below the termination.

### CTLE

The pair runs 2.5 mA a side. The 60 ohm loads drop 0.15 V, and that drop sets the pair's Vbc, because the base on
the high side sits at the rail while its collector is the low output. RS sets the DC gain near -4 dB, which keeps
the low-frequency swing of a 400 mVppd input inside the Vbc budget. CS puts the zero near 1.6 GHz, and the
boost at 8 GHz comes out near 8.6 dB. We picked RS and CS for the most open PRBS7 eye through the project's
channel, estimated from the AC response, rather than for a flat response.

Each tail is 10 units over the standard unit resistor. A 60 ohm rppd sits between each emitter and its tail. It
takes 0.15 V off the tail, which otherwise reaches 1.6 V Vce at 2.625 V and 100 degC with the fast cards.

### Bias

The reference device carries the bench's 100 uA over an emitter resistor of 2.5 times the unit's, lengthened a
little to make up for the Vbe difference between 100 uA and 250 uA. A Nx=2 follower drives `vbias` and carries
the base current of every tail in the lane (about 350 units). Two diode-connected units keep it biased when the
load is light. The collector resistor of the reference device drops 0.45 V of the fixed reference current and
keeps that device under 1.6 V Vce, and the follower's 600 ohm collector resistor does the same for the follower.
The 0.94 pF on the follower's base is the loop's dominant pole against several pF of tail bases on `vbias`.

### Decoupling

Each supply and its return arrive through 1 nH of bond wire each. The decap places the resonance of the 2 nH
loop below the 250 MHz tone (near 65 MHz for AVDD25) and the series rppd damps it to a Q of about 2.3. The sizing was done at cap bcs, where the
capacitance is 10% low.

## Headroom at slow_cold

The stack from the pad to the latch tail, at 2.375 V and -20 degC with the wcs cards, from the front-end
operating point with the driver held in a long run of ones:

| Node | Volts | Note |
|---|---|---|
| CTLE base, high side | 2.375 | idle input side at the rail |
| CTLE collector, low output | 2.14 | Vbc 0.23 V (0.20 V during PRBS7) |
| CTLE collector, high output | 2.28 | |
| Latch data pair emitter | 1.35 | high output minus Vbe of 0.93 V, about 1.29 V at a crossing |
| Clock pair emitter | 0.63 to 0.89 | clock pair Vce of 0.4 V or more needs at most 0.89 V |
| Latch tail emitter | 0.23 | 0.25 mA a unit over 915 ohm |

The latch tail keeps 0.4 V of Vce only if its collector stays at 0.63 V or above. The clock's high level at
the latch must therefore lie between 1.56 and 1.82 V at slow_cold, which is 0.56 to 0.82 V below AVDD25. Note
that a follower that drops a full Vbe (0.93 V) gives 1.445 V and leaves the latch tail with only 0.28 V.

Inside the CTLE at slow_cold the smallest tail Vce is 0.87 V and the smallest pair Vce is 0.74 V.

## Results

All figures are from the schematic with junction areas and estimated wire loads. The eye is the differential
CTLE output with the four sampler data pairs as load, PRBS7 from the 400 mVppd driver through the channel and the
pads, with the 50 mVpp tone on AVDD25 ahead of the bond wire. It covers 135 bits after 3.5 ns of settling. The
headroom figures are from the operating point with the driver holding a one.

The first table is from `SIGNOFF_DIR=RUN_FOLDER LEYTRA_CORNER=CORNER python3 benches/frontend.py`, one run a
corner, with the driver on the quiet reference and a largest time step of 0.5 ps.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Eye height (mVppd) | 153.8 | 133.5 | 154.8 | 167.4 |
| Eye width (UI) | 0.900 | 0.893 | 0.877 | 0.909 |
| CTLE current (mA) | 5.06 | 4.89 | 5.25 | 5.13 |
| Tail unit current (uA) | 250.1 | 242.9 | 261.3 | 252.5 |
| Front-end Vce min / max (V) | 0.70 / 1.35 | 0.66 / 1.25 | 0.74 / 1.14 | 0.72 / 1.47 |
| Front-end Vbc max (V) | 0.22 | 0.22 | 0.24 | 0.21 |
| On-die AVDD25 ripple in the eye run (mVpp) | 16.9 | 16.3 | 16.5 | 17.6 |

These runs had AVSS on an ideal ground. With AVSS behind its own 1 nH as well, the typ run gives the same eye
(153.8 mVppd, 0.900 UI) and 9.9 mVpp of on-die ripple, because the 2 nH loop divides the tone further. The other
corners were not rerun with the bond wire on AVSS, and the decap figures below are from the network with AVSS on
an ideal ground.

The eye at slow_hot is the smallest, 133.5 mVppd, where the floating driver of the earlier runs gave 142.9. At typ
the 1 ps step of the earlier bench gave 153.6 mVppd and 0.900 UI with the same driver, so the smaller step moves the
eye by about 0.2 mV.

The AC figures are from `python3 benches/ctle_ac.py`, which drives the pads from 50 ohm with no channel. They were
not rerun.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| CTLE DC gain (dB) | -3.88 | -4.33 | -3.91 | -3.50 |
| CTLE peak gain (dB) at (GHz) | 4.96 at 10.6 | 3.81 at 9.0 | 4.85 at 9.0 | 6.08 at 13.4 |
| Boost at 8 GHz over DC (dB) | 8.63 | 8.12 | 8.73 | 8.92 |
| Pad capacitance at 8 GHz (fF) | 199.9 | 215.7 | 211.5 | 184.7 |

At 2.625 V and 100 degC with the ff and bcs cards the largest Vce in the front end is 1.46 V and in the bias cell
1.44 V. The termination measures 49.9 ohm at typ, 53.7 at slow_cold, 52.5 at slow_hot and 47.3 at fast_cold.

The AC run of the decap alone gives 14.8 mVpp on die at typ and 14.9 mVpp at cap bcs for the 50 mVpp tone. The
eye run shows slightly more (16.3 to 17.6 mVpp) because the tone starts at time zero and the 90 MHz resonance has
not died out by 3.5 ns. decap_dvdd passes 0.79 of a 250 MHz tone (there is none on DVDD12) and peaks at 1.98 near its
160 MHz resonance.

The bias cell draws 0.71 mA from AVDD25 with 350 tail units on `vbias`, the reference included. A 10% step of the
reference settles with under 2% overshoot at typ and slow_cold.

Not yet run: mismatch, the extracted quad as load, and the channel deck `spice/channel.spice` (the bench builds the
same ladder from the channel model until that deck exists).

## Running the benches

```
python3 benches/ctle_ac.py --corner slow_cold     # operating point, headroom, AC figures, pad capacitance
python3 benches/frontend.py --corner typ          # the same operating point, then the PRBS7 eye
```

Both need the cell netlists (`make netlists`). The eye run takes 30 to 50 s on one thread.
