v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 430 {}
T {@symname} -60 435 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
B 5 -102.5 7.5 -97.5 12.5 {name=d0p dir=inout}
L 4 -100 10 -80 10 {}
T {d0p} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=d0n dir=inout}
L 4 -100 30 -80 30 {}
T {d0n} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=e0p dir=inout}
L 4 -100 50 -80 50 {}
T {e0p} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=e0n dir=inout}
L 4 -100 70 -80 70 {}
T {e0n} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=d1p dir=inout}
L 4 -100 90 -80 90 {}
T {d1p} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=d1n dir=inout}
L 4 -100 110 -80 110 {}
T {d1n} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=e1p dir=inout}
L 4 -100 130 -80 130 {}
T {e1p} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=e1n dir=inout}
L 4 -100 150 -80 150 {}
T {e1n} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=ckp dir=inout}
L 4 -100 170 -80 170 {}
T {ckp} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=ckn dir=inout}
L 4 -100 190 -80 190 {}
T {ckn} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=r0p dir=inout}
L 4 -100 210 -80 210 {}
T {r0p} -75 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=r0n dir=inout}
L 4 -100 230 -80 230 {}
T {r0n} -75 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=s0p dir=inout}
L 4 -100 250 -80 250 {}
T {s0p} -75 244 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=s0n dir=inout}
L 4 -100 270 -80 270 {}
T {s0n} -75 264 0 0 0.2 0.2 {}
B 5 -102.5 287.5 -97.5 292.5 {name=r1p dir=inout}
L 4 -100 290 -80 290 {}
T {r1p} -75 284 0 0 0.2 0.2 {}
B 5 -102.5 307.5 -97.5 312.5 {name=r1n dir=inout}
L 4 -100 310 -80 310 {}
T {r1n} -75 304 0 0 0.2 0.2 {}
B 5 -102.5 327.5 -97.5 332.5 {name=s1p dir=inout}
L 4 -100 330 -80 330 {}
T {s1p} -75 324 0 0 0.2 0.2 {}
B 5 -102.5 347.5 -97.5 352.5 {name=s1n dir=inout}
L 4 -100 350 -80 350 {}
T {s1n} -75 344 0 0 0.2 0.2 {}
B 5 -102.5 367.5 -97.5 372.5 {name=avdd dir=inout}
L 4 -100 370 -80 370 {}
T {avdd} -75 364 0 0 0.2 0.2 {}
B 5 -102.5 387.5 -97.5 392.5 {name=avss dir=inout}
L 4 -100 390 -80 390 {}
T {avss} -75 384 0 0 0.2 0.2 {}
B 5 -102.5 407.5 -97.5 412.5 {name=vbias dir=inout}
L 4 -100 410 -80 410 {}
T {vbias} -75 404 0 0 0.2 0.2 {}
