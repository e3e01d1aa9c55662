v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 950 {}
T {@symname} -60 955 0 0 0.3 0.3 {}
T {@name} -60 -30 0 0 0.3 0.3 {}
B 5 -102.5 7.5 -97.5 12.5 {name=iap dir=inout}
L 4 -100 10 -80 10 {}
T {iap} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=ian dir=inout}
L 4 -100 30 -80 30 {}
T {ian} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=qap dir=inout}
L 4 -100 50 -80 50 {}
T {qap} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=qan dir=inout}
L 4 -100 70 -80 70 {}
T {qan} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=thb0 dir=inout}
L 4 -100 90 -80 90 {}
T {thb0} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=thb1 dir=inout}
L 4 -100 110 -80 110 {}
T {thb1} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=thb2 dir=inout}
L 4 -100 130 -80 130 {}
T {thb2} -75 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=thb3 dir=inout}
L 4 -100 150 -80 150 {}
T {thb3} -75 144 0 0 0.2 0.2 {}
B 5 -102.5 167.5 -97.5 172.5 {name=thb4 dir=inout}
L 4 -100 170 -80 170 {}
T {thb4} -75 164 0 0 0.2 0.2 {}
B 5 -102.5 187.5 -97.5 192.5 {name=thb5 dir=inout}
L 4 -100 190 -80 190 {}
T {thb5} -75 184 0 0 0.2 0.2 {}
B 5 -102.5 207.5 -97.5 212.5 {name=thb6 dir=inout}
L 4 -100 210 -80 210 {}
T {thb6} -75 204 0 0 0.2 0.2 {}
B 5 -102.5 227.5 -97.5 232.5 {name=thb7 dir=inout}
L 4 -100 230 -80 230 {}
T {thb7} -75 224 0 0 0.2 0.2 {}
B 5 -102.5 247.5 -97.5 252.5 {name=thb8 dir=inout}
L 4 -100 250 -80 250 {}
T {thb8} -75 244 0 0 0.2 0.2 {}
B 5 -102.5 267.5 -97.5 272.5 {name=thb9 dir=inout}
L 4 -100 270 -80 270 {}
T {thb9} -75 264 0 0 0.2 0.2 {}
B 5 -102.5 287.5 -97.5 292.5 {name=thb10 dir=inout}
L 4 -100 290 -80 290 {}
T {thb10} -75 284 0 0 0.2 0.2 {}
B 5 -102.5 307.5 -97.5 312.5 {name=thb11 dir=inout}
L 4 -100 310 -80 310 {}
T {thb11} -75 304 0 0 0.2 0.2 {}
B 5 -102.5 327.5 -97.5 332.5 {name=thb12 dir=inout}
L 4 -100 330 -80 330 {}
T {thb12} -75 324 0 0 0.2 0.2 {}
B 5 -102.5 347.5 -97.5 352.5 {name=thb13 dir=inout}
L 4 -100 350 -80 350 {}
T {thb13} -75 344 0 0 0.2 0.2 {}
B 5 -102.5 367.5 -97.5 372.5 {name=thb14 dir=inout}
L 4 -100 370 -80 370 {}
T {thb14} -75 364 0 0 0.2 0.2 {}
B 5 -102.5 387.5 -97.5 392.5 {name=thb15 dir=inout}
L 4 -100 390 -80 390 {}
T {thb15} -75 384 0 0 0.2 0.2 {}
B 5 -102.5 407.5 -97.5 412.5 {name=th0 dir=inout}
L 4 -100 410 -80 410 {}
T {th0} -75 404 0 0 0.2 0.2 {}
B 5 -102.5 427.5 -97.5 432.5 {name=th1 dir=inout}
L 4 -100 430 -80 430 {}
T {th1} -75 424 0 0 0.2 0.2 {}
B 5 -102.5 447.5 -97.5 452.5 {name=th2 dir=inout}
L 4 -100 450 -80 450 {}
T {th2} -75 444 0 0 0.2 0.2 {}
B 5 -102.5 467.5 -97.5 472.5 {name=th3 dir=inout}
L 4 -100 470 -80 470 {}
T {th3} -75 464 0 0 0.2 0.2 {}
B 5 -102.5 487.5 -97.5 492.5 {name=th4 dir=inout}
L 4 -100 490 -80 490 {}
T {th4} -75 484 0 0 0.2 0.2 {}
B 5 -102.5 507.5 -97.5 512.5 {name=th5 dir=inout}
L 4 -100 510 -80 510 {}
T {th5} -75 504 0 0 0.2 0.2 {}
B 5 -102.5 527.5 -97.5 532.5 {name=th6 dir=inout}
L 4 -100 530 -80 530 {}
T {th6} -75 524 0 0 0.2 0.2 {}
B 5 -102.5 547.5 -97.5 552.5 {name=th7 dir=inout}
L 4 -100 550 -80 550 {}
T {th7} -75 544 0 0 0.2 0.2 {}
B 5 -102.5 567.5 -97.5 572.5 {name=th8 dir=inout}
L 4 -100 570 -80 570 {}
T {th8} -75 564 0 0 0.2 0.2 {}
B 5 -102.5 587.5 -97.5 592.5 {name=th9 dir=inout}
L 4 -100 590 -80 590 {}
T {th9} -75 584 0 0 0.2 0.2 {}
B 5 -102.5 607.5 -97.5 612.5 {name=th10 dir=inout}
L 4 -100 610 -80 610 {}
T {th10} -75 604 0 0 0.2 0.2 {}
B 5 -102.5 627.5 -97.5 632.5 {name=th11 dir=inout}
L 4 -100 630 -80 630 {}
T {th11} -75 624 0 0 0.2 0.2 {}
B 5 -102.5 647.5 -97.5 652.5 {name=th12 dir=inout}
L 4 -100 650 -80 650 {}
T {th12} -75 644 0 0 0.2 0.2 {}
B 5 -102.5 667.5 -97.5 672.5 {name=th13 dir=inout}
L 4 -100 670 -80 670 {}
T {th13} -75 664 0 0 0.2 0.2 {}
B 5 -102.5 687.5 -97.5 692.5 {name=th14 dir=inout}
L 4 -100 690 -80 690 {}
T {th14} -75 684 0 0 0.2 0.2 {}
B 5 -102.5 707.5 -97.5 712.5 {name=th15 dir=inout}
L 4 -100 710 -80 710 {}
T {th15} -75 704 0 0 0.2 0.2 {}
B 5 -102.5 727.5 -97.5 732.5 {name=g0 dir=inout}
L 4 -100 730 -80 730 {}
T {g0} -75 724 0 0 0.2 0.2 {}
B 5 -102.5 747.5 -97.5 752.5 {name=g0b dir=inout}
L 4 -100 750 -80 750 {}
T {g0b} -75 744 0 0 0.2 0.2 {}
B 5 -102.5 767.5 -97.5 772.5 {name=g1 dir=inout}
L 4 -100 770 -80 770 {}
T {g1} -75 764 0 0 0.2 0.2 {}
B 5 -102.5 787.5 -97.5 792.5 {name=g1b dir=inout}
L 4 -100 790 -80 790 {}
T {g1b} -75 784 0 0 0.2 0.2 {}
B 5 -102.5 807.5 -97.5 812.5 {name=outp dir=inout}
L 4 -100 810 -80 810 {}
T {outp} -75 804 0 0 0.2 0.2 {}
B 5 -102.5 827.5 -97.5 832.5 {name=outn dir=inout}
L 4 -100 830 -80 830 {}
T {outn} -75 824 0 0 0.2 0.2 {}
B 5 -102.5 847.5 -97.5 852.5 {name=avdd dir=inout}
L 4 -100 850 -80 850 {}
T {avdd} -75 844 0 0 0.2 0.2 {}
B 5 -102.5 867.5 -97.5 872.5 {name=avss dir=inout}
L 4 -100 870 -80 870 {}
T {avss} -75 864 0 0 0.2 0.2 {}
B 5 -102.5 887.5 -97.5 892.5 {name=dvdd dir=inout}
L 4 -100 890 -80 890 {}
T {dvdd} -75 884 0 0 0.2 0.2 {}
B 5 -102.5 907.5 -97.5 912.5 {name=dvss dir=inout}
L 4 -100 910 -80 910 {}
T {dvss} -75 904 0 0 0.2 0.2 {}
B 5 -102.5 927.5 -97.5 932.5 {name=vbias dir=inout}
L 4 -100 930 -80 930 {}
T {vbias} -75 924 0 0 0.2 0.2 {}
