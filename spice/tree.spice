* Deserializer tree: sixteen 2 Gb/s lines to 128 outputs at 250 Mb/s on sg13_lv static latches

* one 1:2 stage: early takes the bit at the rising edge of ck, late the bit at the falling edge
* The third latch moves early into the high phase, where late also changes, so both are steady while ck is low.
.subckt tree_demux d ck ckb early late dvdd dvss
xlate d ck ckb late late_b dvdd dvss tree_latch
xhold d ckb ck held held_b dvdd dvss tree_latch
xearly held ck ckb early early_b dvdd dvss tree_latch
.ends

* flip-flop: the master is open while ck is high, so q changes just after the falling edge of ck
.subckt tree_flop d ck ckb q dvdd dvss
xmaster d ck ckb master master_b dvdd dvss tree_latch
xslave master ckb ck q q_b dvdd dvss tree_latch
.ends

* divide by two on the rising edge of ck, no reset
.subckt tree_divider ck ckb q qb dvdd dvss
xmaster qb ckb ck master master_b dvdd dvss tree_latch
xslave master ck ckb q qb dvdd dvss tree_latch
.ends

* one line, 1:8: output p is bit p in time of each group of eight
.subckt tree_line f k1 k1b k05 k05b k025 k025b o0 o1 o2 o3 o4 o5 o6 o7 dvdd dvss
x1 f k1 k1b r0 r1 dvdd dvss tree_demux
x2e r0 k05 k05b q0 q2 dvdd dvss tree_demux
x2o r1 k05 k05b q1 q3 dvdd dvss tree_demux
x30 q0 k025 k025b o0 o4 dvdd dvss tree_demux
x32 q2 k025 k025b o2 o6 dvdd dvss tree_demux
x31 q1 k025 k025b o1 o5 dvdd dvss tree_demux
x33 q3 k025 k025b o3 o7 dvdd dvss tree_demux
.ends

* input buffers, 2 GHz clock drivers and the first flip-flops, which capture on the falling edge of ck2g
* The clock converter drives a buf_4 and each data converter a buf_1, nearly equal loads, so their delays track.
* Each data input passes a second buf_1, so that data and k2 both pass four gate stages after their converters.
* With one buf_1 the capture edge sat 108 ps before the next change at the D inputs at slow_cold.
.subckt tree_first in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 ck2g f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 k2 k2b dvdd dvss

* clock drivers
* A buf_1 here drove the two inverters at a fan-out of six, and at slow_cold in the lane its slow edges and the inv_4
* drivers narrowed k2's high phase to 176 ps, too short for a master to take a new bit. The buf_4 loads the clock
* converter with about 1 fF more than a data converter's buf_1.
xckin c2 ck2g dvdd dvss sg13g2_buf_4
xckb k2b c2 dvdd dvss sg13g2_inv_8
xckt c2b c2 dvdd dvss sg13g2_inv_4
xck k2 c2b dvdd dvss sg13g2_inv_8

* data buffers and first flip-flops
xin0 b0 in0 dvdd dvss sg13g2_buf_1
xdl0 d0 b0 dvdd dvss sg13g2_buf_1
xin1 b1 in1 dvdd dvss sg13g2_buf_1
xdl1 d1 b1 dvdd dvss sg13g2_buf_1
xin2 b2 in2 dvdd dvss sg13g2_buf_1
xdl2 d2 b2 dvdd dvss sg13g2_buf_1
xin3 b3 in3 dvdd dvss sg13g2_buf_1
xdl3 d3 b3 dvdd dvss sg13g2_buf_1
xin4 b4 in4 dvdd dvss sg13g2_buf_1
xdl4 d4 b4 dvdd dvss sg13g2_buf_1
xin5 b5 in5 dvdd dvss sg13g2_buf_1
xdl5 d5 b5 dvdd dvss sg13g2_buf_1
xin6 b6 in6 dvdd dvss sg13g2_buf_1
xdl6 d6 b6 dvdd dvss sg13g2_buf_1
xin7 b7 in7 dvdd dvss sg13g2_buf_1
xdl7 d7 b7 dvdd dvss sg13g2_buf_1
xin8 b8 in8 dvdd dvss sg13g2_buf_1
xdl8 d8 b8 dvdd dvss sg13g2_buf_1
xin9 b9 in9 dvdd dvss sg13g2_buf_1
xdl9 d9 b9 dvdd dvss sg13g2_buf_1
xin10 b10 in10 dvdd dvss sg13g2_buf_1
xdl10 d10 b10 dvdd dvss sg13g2_buf_1
xin11 b11 in11 dvdd dvss sg13g2_buf_1
xdl11 d11 b11 dvdd dvss sg13g2_buf_1
xin12 b12 in12 dvdd dvss sg13g2_buf_1
xdl12 d12 b12 dvdd dvss sg13g2_buf_1
xin13 b13 in13 dvdd dvss sg13g2_buf_1
xdl13 d13 b13 dvdd dvss sg13g2_buf_1
xin14 b14 in14 dvdd dvss sg13g2_buf_1
xdl14 d14 b14 dvdd dvss sg13g2_buf_1
xin15 b15 in15 dvdd dvss sg13g2_buf_1
xdl15 d15 b15 dvdd dvss sg13g2_buf_1
xf0 d0 k2 k2b f0 dvdd dvss tree_flop
xf1 d1 k2 k2b f1 dvdd dvss tree_flop
xf2 d2 k2 k2b f2 dvdd dvss tree_flop
xf3 d3 k2 k2b f3 dvdd dvss tree_flop
xf4 d4 k2 k2b f4 dvdd dvss tree_flop
xf5 d5 k2 k2b f5 dvdd dvss tree_flop
xf6 d6 k2 k2b f6 dvdd dvss tree_flop
xf7 d7 k2 k2b f7 dvdd dvss tree_flop
xf8 d8 k2 k2b f8 dvdd dvss tree_flop
xf9 d9 k2 k2b f9 dvdd dvss tree_flop
xf10 d10 k2 k2b f10 dvdd dvss tree_flop
xf11 d11 k2 k2b f11 dvdd dvss tree_flop
xf12 d12 k2 k2b f12 dvdd dvss tree_flop
xf13 d13 k2 k2b f13 dvdd dvss tree_flop
xf14 d14 k2 k2b f14 dvdd dvss tree_flop
xf15 d15 k2 k2b f15 dvdd dvss tree_flop

* wire loads
xck_wire k2 dvss cap_cmim w=3.6u l=3.6u
xckb_wire k2b dvss cap_cmim w=3.6u l=3.6u
.ends

.subckt tree in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 ck2g out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16 out17 out18 out19 out20 out21 out22 out23 out24 out25 out26 out27 out28 out29 out30 out31 out32 out33 out34 out35 out36 out37 out38 out39 out40 out41 out42 out43 out44 out45 out46 out47 out48 out49 out50 out51 out52 out53 out54 out55 out56 out57 out58 out59 out60 out61 out62 out63 out64 out65 out66 out67 out68 out69 out70 out71 out72 out73 out74 out75 out76 out77 out78 out79 out80 out81 out82 out83 out84 out85 out86 out87 out88 out89 out90 out91 out92 out93 out94 out95 out96 out97 out98 out99 out100 out101 out102 out103 out104 out105 out106 out107 out108 out109 out110 out111 out112 out113 out114 out115 out116 out117 out118 out119 out120 out121 out122 out123 out124 out125 out126 out127 ck250 dvdd dvss
xfirst in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 ck2g f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 k2 k2b dvdd dvss tree_first

* dividers, each toggling on the falling edge of the clock above it
* The first flip-flops change on the same edge as the first divider, and the divider's own delay (about 300 ps at
* typ with its clock buffers) puts the 1 GHz edges in the middle of their 500 ps hold.
xdiv1 k2b k2 c1 c1b dvdd dvss tree_divider
xdiv05 k1b k1 c05 c05b dvdd dvss tree_divider
xdiv025 k05b k05 c025 c025b dvdd dvss tree_divider

* clock drivers
* Both 1 GHz phases come from c1, because c1b leads c1 by the latch's own inverter. Driven from c1 and c1b, k1b
* rose about 55 ps before k1 fell, so the late latch fed its old output back while its input gate was still on, and
* at slow_cold_high a rising bit 160 ps ahead of the edge was lost.
xk1d k1d c1 dvdd dvss sg13g2_buf_1
xk1n k1n c1 dvdd dvss sg13g2_inv_1
xk1 k1 k1d dvdd dvss sg13g2_buf_4
xk1b k1b k1n dvdd dvss sg13g2_buf_4
xk05 k05 c05 dvdd dvss sg13g2_buf_8
xk05b k05b c05b dvdd dvss sg13g2_buf_8
xk025 k025 c025 dvdd dvss sg13g2_buf_8
xk025b k025b c025b dvdd dvss sg13g2_buf_8
* ck250 takes the complement so that its rising edge falls where every output holds still.
xck250 ck250 c025b dvdd dvss sg13g2_buf_4

* lines
xline0 f0 k1 k1b k05 k05b k025 k025b out0 out1 out2 out3 out4 out5 out6 out7 dvdd dvss tree_line
xline1 f1 k1 k1b k05 k05b k025 k025b out8 out9 out10 out11 out12 out13 out14 out15 dvdd dvss tree_line
xline2 f2 k1 k1b k05 k05b k025 k025b out16 out17 out18 out19 out20 out21 out22 out23 dvdd dvss tree_line
xline3 f3 k1 k1b k05 k05b k025 k025b out24 out25 out26 out27 out28 out29 out30 out31 dvdd dvss tree_line
xline4 f4 k1 k1b k05 k05b k025 k025b out32 out33 out34 out35 out36 out37 out38 out39 dvdd dvss tree_line
xline5 f5 k1 k1b k05 k05b k025 k025b out40 out41 out42 out43 out44 out45 out46 out47 dvdd dvss tree_line
xline6 f6 k1 k1b k05 k05b k025 k025b out48 out49 out50 out51 out52 out53 out54 out55 dvdd dvss tree_line
xline7 f7 k1 k1b k05 k05b k025 k025b out56 out57 out58 out59 out60 out61 out62 out63 dvdd dvss tree_line
xline8 f8 k1 k1b k05 k05b k025 k025b out64 out65 out66 out67 out68 out69 out70 out71 dvdd dvss tree_line
xline9 f9 k1 k1b k05 k05b k025 k025b out72 out73 out74 out75 out76 out77 out78 out79 dvdd dvss tree_line
xline10 f10 k1 k1b k05 k05b k025 k025b out80 out81 out82 out83 out84 out85 out86 out87 dvdd dvss tree_line
xline11 f11 k1 k1b k05 k05b k025 k025b out88 out89 out90 out91 out92 out93 out94 out95 dvdd dvss tree_line
xline12 f12 k1 k1b k05 k05b k025 k025b out96 out97 out98 out99 out100 out101 out102 out103 dvdd dvss tree_line
xline13 f13 k1 k1b k05 k05b k025 k025b out104 out105 out106 out107 out108 out109 out110 out111 dvdd dvss tree_line
xline14 f14 k1 k1b k05 k05b k025 k025b out112 out113 out114 out115 out116 out117 out118 out119 dvdd dvss tree_line
xline15 f15 k1 k1b k05 k05b k025 k025b out120 out121 out122 out123 out124 out125 out126 out127 dvdd dvss tree_line

* wire loads
xk1_wire k1 dvss cap_cmim w=4.5u l=4.5u
xk1b_wire k1b dvss cap_cmim w=4.5u l=4.5u
xk05_wire k05 dvss cap_cmim w=6u l=6u
xk05b_wire k05b dvss cap_cmim w=6u l=6u
xk025_wire k025 dvss cap_cmim w=8u l=8u
xk025b_wire k025b dvss cap_cmim w=8u l=8u
xck250_wire ck250 dvss cap_cmim w=3.6u l=3.6u
.ends
