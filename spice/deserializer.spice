* Deserializer from four 8 Gb/s retimed streams to sixteen 2 Gb/s lines

* Line o(4s+j) carries bit slot j of stream s, where s counts r0, s0, r1, s1 and slot 0 is the earliest
* of the four bits that one 2 GHz word holds:
*
*   stream   slot 0   slot 1   slot 2   slot 3
*   r0       o0       o1       o2       o3
*   s0       o4       o5       o6       o7
*   r1       o8       o9       o10      o11
*   s1       o12      o13      o14      o15
*
* Lines change on the rising edge of c2 and are captured on its falling edge. With no reset, the
* first stream bit of a word depends on the dividers' start state, but the order within it does not.

.subckt deserializer r0p r0n s0p s0n r1p r1n s1p s1n ckp ckn
+ o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n
+ c2p c2n avdd avss vbias

* clock dividers
xdiv ckp ckn c4p c4n c2p c2n avdd avss vbias divider

* 8 to 4 Gb/s
xd4_r0 r0p r0n c4p c4n r0ap r0an r0bp r0bn avdd avss vbias demux_4g
xd4_s0 s0p s0n c4p c4n s0ap s0an s0bp s0bn avdd avss vbias demux_4g
xd4_r1 r1p r1n c4p c4n r1ap r1an r1bp r1bn avdd avss vbias demux_4g
xd4_s1 s1p s1n c4p c4n s1ap s1an s1bp s1bn avdd avss vbias demux_4g

* 4 to 2 Gb/s
* Branch b of demux_4g holds the earlier bit of each pair, so it feeds slots 0 and 2.
xd2_r0b r0bp r0bn c2p c2n o2p o2n o0p o0n avdd avss vbias demux_2g
xd2_r0a r0ap r0an c2p c2n o3p o3n o1p o1n avdd avss vbias demux_2g
xd2_s0b s0bp s0bn c2p c2n o6p o6n o4p o4n avdd avss vbias demux_2g
xd2_s0a s0ap s0an c2p c2n o7p o7n o5p o5n avdd avss vbias demux_2g
xd2_r1b r1bp r1bn c2p c2n o10p o10n o8p o8n avdd avss vbias demux_2g
xd2_r1a r1ap r1an c2p c2n o11p o11n o9p o9n avdd avss vbias demux_2g
xd2_s1b s1bp s1bn c2p c2n o14p o14n o12p o12n avdd avss vbias demux_2g
xd2_s1a s1ap s1an c2p c2n o15p o15n o13p o13n avdd avss vbias demux_2g
.ends deserializer
