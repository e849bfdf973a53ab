v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref flop: a, b = NAND(a, ref), q, keeper, pass gate to bt} -80 -840 0 0 0.3 0.3 {}
T {r, q2} 840 -840 0 0 0.3 0.3 {}
T {rising-edge delay from q, upb = NOR(r, bl)} -80 -495 0 0 0.3 0.3 {}
T {rising-edge delay from bt, up = NAND(q2, ql)} -80 -175 0 0 0.3 0.3 {}
T {fb flop} -80 180 0 0 0.3 0.3 {}
T {reset: NAND(q_u, q_d), RC delay, rst} -80 1200 0 0 0.3 0.3 {}
T {a: W 0.5u precharge, not timed; 1u clears a in the reset loop} 1340 -760 0 0 0.15 0.15 {}
T {b: W 2u fast rise ends the pulse; set stack 1.5u, 1.5 fF on the input} 1340 -740 0 0 0.15 0.15 {}
T {q: 2/1u drives four loads; keeper 0.2u/0.5u holds b without an edge} 1340 -720 0 0 0.15 0.15 {}
T {pass gate 0.4/0.8u matches the q inverter; r and q2 2/1u stiff drive} 1340 -700 0 0 0.15 0.15 {}
T {delay inverters 0.3/0.6u minimum, set the rising-edge delay} 1340 -440 0 0 0.15 0.15 {}
T {nor 2u up, 0.5u down, matched to the nand} 1340 -420 0 0 0.15 0.15 {}
T {output 1.5/3u drives the pump gate and 5 fF} 1340 -400 0 0 0.15 0.15 {}
T {weak pair 0.2/0.4u aligns the outputs} 1340 -380 0 0 0.15 0.15 {}
T {nand 1u, light load on q2} 1340 -120 0 0 0.15 0.15 {}
T {nand 0.5/1u} -80 1560 0 0 0.15 0.15 {}
T {l 26.5u: about 6k into the NMOS cap, sets the reset pulse} 120 1580 0 0 0.15 0.15 {}
T {W 4u L 1u: junction cap of the delay} 220 1560 0 0 0.15 0.15 {}
T {2/1u drives both flops} 420 1580 0 0 0.15 0.15 {}
T {wire loads: 5 fF on each output, 2 fF rst, 1 fF rsb} 1340 140 0 0 0.15 0.15 {}
C {iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -960 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -940 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -920 0 0 {name=p5 lab=up}
C {opin.sym} -400 -900 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -880 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -860 0 0 {name=p8 lab=dnb}
N -100 -770 1300 -770 {lab=vdd}
N -100 -510 1300 -510 {lab=vss}
N 0 -770 0 -760 {lab=vdd}
N 0 -700 0 -690 {lab=na_u}
N 0 -630 0 -580 {lab=a_u}
N 0 -520 0 -510 {lab=vss}
N -40 -730 -70 -730 {lab=rst}
N -70 -730 -70 -550 {lab=rst}
N -70 -550 -40 -550 {lab=rst}
N 0 -730 30 -730 {lab=vdd}
N 0 -660 30 -660 {lab=vdd}
N 0 -550 30 -550 {lab=vss}
N 160 -770 160 -730 {lab=vdd}
N 160 -670 160 -640 {lab=b_u}
N 160 -580 160 -570 {lab=nb_u}
N 120 -700 100 -700 {lab=a_u}
N 100 -700 100 -610 {lab=a_u}
N 100 -610 120 -610 {lab=a_u}
N 0 -620 100 -620 {lab=a_u}
N 160 -700 190 -700 {lab=vdd}
N 160 -610 190 -610 {lab=vss}
N 160 -540 190 -540 {lab=vss}
N 320 -770 320 -730 {lab=vdd}
N 320 -550 320 -510 {lab=vss}
N 320 -670 320 -610 {lab=q_u}
N 280 -700 260 -700 {lab=b_u}
N 260 -700 260 -580 {lab=b_u}
N 260 -580 280 -580 {lab=b_u}
N 160 -655 260 -655 {lab=b_u}
N 320 -700 350 -700 {lab=vdd}
N 320 -580 350 -580 {lab=vss}
N 320 -640 420 -640 {lab=q_u}
N 480 -770 480 -730 {lab=vdd}
N 480 -550 480 -510 {lab=vss}
N 480 -670 480 -610 {lab=b_u}
N 440 -700 420 -700 {lab=q_u}
N 420 -700 420 -580 {lab=q_u}
N 420 -580 440 -580 {lab=q_u}
N 480 -640 520 -640 {lab=b_u}
N 480 -700 510 -700 {lab=vdd}
N 480 -580 510 -580 {lab=vss}
N 640 -670 640 -700 {lab=b_u}
N 740 -670 740 -700 {lab=b_u}
N 640 -700 740 -700 {lab=b_u}
N 690 -700 690 -730 {lab=b_u}
N 640 -610 640 -580 {lab=bt_u}
N 740 -610 740 -580 {lab=bt_u}
N 640 -580 740 -580 {lab=bt_u}
N 640 -640 670 -640 {lab=vss}
N 740 -640 710 -640 {lab=vdd}
N 920 -770 920 -730 {lab=vdd}
N 920 -550 920 -510 {lab=vss}
N 920 -670 920 -610 {lab=r_u}
N 880 -700 860 -700 {lab=q_u}
N 860 -700 860 -580 {lab=q_u}
N 860 -580 880 -580 {lab=q_u}
N 860 -640 830 -640 {lab=q_u}
N 920 -640 980 -640 {lab=r_u}
N 920 -700 950 -700 {lab=vdd}
N 920 -580 950 -580 {lab=vss}
N 1120 -770 1120 -730 {lab=vdd}
N 1120 -550 1120 -510 {lab=vss}
N 1120 -670 1120 -610 {lab=q2_u}
N 1080 -700 1060 -700 {lab=bt_u}
N 1060 -700 1060 -580 {lab=bt_u}
N 1060 -580 1080 -580 {lab=bt_u}
N 1060 -640 1030 -640 {lab=bt_u}
N 1120 -640 1180 -640 {lab=q2_u}
N 1120 -700 1150 -700 {lab=vdd}
N 1120 -580 1150 -580 {lab=vss}
N -100 -450 1300 -450 {lab=vdd}
N -100 -190 1300 -190 {lab=vss}
N 0 -450 0 -410 {lab=vdd}
N 0 -230 0 -190 {lab=vss}
N 0 -350 0 -290 {lab=x1_u}
N -40 -380 -60 -380 {lab=q_u}
N -60 -380 -60 -260 {lab=q_u}
N -60 -260 -40 -260 {lab=q_u}
N -60 -320 -90 -320 {lab=q_u}
N 0 -380 30 -380 {lab=vdd}
N 0 -260 30 -260 {lab=vss}
N 0 -320 100 -320 {lab=x1_u}
N 160 -450 160 -410 {lab=vdd}
N 160 -230 160 -190 {lab=vss}
N 160 -350 160 -290 {lab=x2_u}
N 120 -380 100 -380 {lab=x1_u}
N 100 -380 100 -260 {lab=x1_u}
N 100 -260 120 -260 {lab=x1_u}
N 160 -380 190 -380 {lab=vdd}
N 160 -260 190 -260 {lab=vss}
N 160 -320 260 -320 {lab=x2_u}
N 320 -450 320 -410 {lab=vdd}
N 320 -230 320 -190 {lab=vss}
N 320 -350 320 -290 {lab=x3_u}
N 280 -380 260 -380 {lab=x2_u}
N 260 -380 260 -260 {lab=x2_u}
N 260 -260 280 -260 {lab=x2_u}
N 320 -380 350 -380 {lab=vdd}
N 320 -260 350 -260 {lab=vss}
N 320 -320 420 -320 {lab=x3_u}
N 480 -450 480 -410 {lab=vdd}
N 480 -230 480 -190 {lab=vss}
N 480 -350 480 -290 {lab=x4_u}
N 440 -380 420 -380 {lab=x3_u}
N 420 -380 420 -260 {lab=x3_u}
N 420 -260 440 -260 {lab=x3_u}
N 480 -380 510 -380 {lab=vdd}
N 480 -260 510 -260 {lab=vss}
N 480 -320 580 -320 {lab=x4_u}
N 640 -450 640 -410 {lab=vdd}
N 640 -230 640 -190 {lab=vss}
N 640 -350 640 -290 {lab=bl_u}
N 600 -380 580 -380 {lab=x4_u}
N 580 -380 580 -260 {lab=x4_u}
N 580 -260 600 -260 {lab=x4_u}
N 640 -380 670 -380 {lab=vdd}
N 640 -260 670 -260 {lab=vss}
N 640 -320 740 -320 {lab=bl_u}
N 740 -320 740 -410 {lab=bl_u}
N 740 -410 760 -410 {lab=bl_u}
N 800 -450 800 -440 {lab=vdd}
N 800 -380 800 -370 {lab=nvb_u}
N 800 -310 800 -270 {lab=nv_u}
N 800 -270 840 -270 {lab=nv_u}
N 800 -210 800 -190 {lab=vss}
N 840 -210 840 -190 {lab=vss}
N 800 -410 830 -410 {lab=vdd}
N 800 -340 830 -340 {lab=vdd}
N 800 -240 840 -240 {lab=vss}
N 800 -290 940 -290 {lab=nv_u}
N 1000 -450 1000 -410 {lab=vdd}
N 1000 -230 1000 -190 {lab=vss}
N 1000 -350 1000 -290 {lab=upb}
N 960 -380 940 -380 {lab=nv_u}
N 940 -380 940 -260 {lab=nv_u}
N 940 -260 960 -260 {lab=nv_u}
N 1000 -380 1030 -380 {lab=vdd}
N 1000 -260 1030 -260 {lab=vss}
N 1000 -320 1060 -320 {lab=upb}
N 1060 -260 1060 -190 {lab=vss}
N 1200 -450 1200 -410 {lab=vdd}
N 1200 -230 1200 -190 {lab=vss}
N 1200 -350 1200 -290 {lab=upb}
N 1160 -380 1140 -380 {lab=up}
N 1140 -380 1140 -260 {lab=up}
N 1140 -260 1160 -260 {lab=up}
N 1140 -320 1110 -320 {lab=up}
N 1200 -320 1260 -320 {lab=upb}
N 1200 -380 1230 -380 {lab=vdd}
N 1200 -260 1230 -260 {lab=vss}
N -100 -130 1300 -130 {lab=vdd}
N -100 130 1300 130 {lab=vss}
N 0 -130 0 -90 {lab=vdd}
N 0 90 0 130 {lab=vss}
N 0 -30 0 30 {lab=y1_u}
N -40 -60 -60 -60 {lab=bt_u}
N -60 -60 -60 60 {lab=bt_u}
N -60 60 -40 60 {lab=bt_u}
N -60 0 -90 0 {lab=bt_u}
N 0 -60 30 -60 {lab=vdd}
N 0 60 30 60 {lab=vss}
N 0 0 100 0 {lab=y1_u}
N 160 -130 160 -90 {lab=vdd}
N 160 90 160 130 {lab=vss}
N 160 -30 160 30 {lab=y2_u}
N 120 -60 100 -60 {lab=y1_u}
N 100 -60 100 60 {lab=y1_u}
N 100 60 120 60 {lab=y1_u}
N 160 -60 190 -60 {lab=vdd}
N 160 60 190 60 {lab=vss}
N 160 0 260 0 {lab=y2_u}
N 320 -130 320 -90 {lab=vdd}
N 320 90 320 130 {lab=vss}
N 320 -30 320 30 {lab=y3_u}
N 280 -60 260 -60 {lab=y2_u}
N 260 -60 260 60 {lab=y2_u}
N 260 60 280 60 {lab=y2_u}
N 320 -60 350 -60 {lab=vdd}
N 320 60 350 60 {lab=vss}
N 320 0 420 0 {lab=y3_u}
N 480 -130 480 -90 {lab=vdd}
N 480 90 480 130 {lab=vss}
N 480 -30 480 30 {lab=y4_u}
N 440 -60 420 -60 {lab=y3_u}
N 420 -60 420 60 {lab=y3_u}
N 420 60 440 60 {lab=y3_u}
N 480 -60 510 -60 {lab=vdd}
N 480 60 510 60 {lab=vss}
N 480 0 580 0 {lab=y4_u}
N 640 -130 640 -90 {lab=vdd}
N 640 90 640 130 {lab=vss}
N 640 -30 640 30 {lab=ql_u}
N 600 -60 580 -60 {lab=y4_u}
N 580 -60 580 60 {lab=y4_u}
N 580 60 600 60 {lab=y4_u}
N 640 -60 670 -60 {lab=vdd}
N 640 60 670 60 {lab=vss}
N 640 0 700 0 {lab=ql_u}
N 800 -130 800 -90 {lab=vdd}
N 840 -130 840 -90 {lab=vdd}
N 800 -30 840 -30 {lab=nu_u}
N 800 -30 800 0 {lab=nu_u}
N 800 60 800 70 {lab=nnu_u}
N 800 -60 840 -60 {lab=vdd}
N 800 30 830 30 {lab=vss}
N 800 100 830 100 {lab=vss}
N 800 -15 940 -15 {lab=nu_u}
N 1000 -130 1000 -90 {lab=vdd}
N 1000 90 1000 130 {lab=vss}
N 1000 -30 1000 30 {lab=up}
N 960 -60 940 -60 {lab=nu_u}
N 940 -60 940 60 {lab=nu_u}
N 940 60 960 60 {lab=nu_u}
N 1000 -60 1030 -60 {lab=vdd}
N 1000 60 1030 60 {lab=vss}
N 1000 0 1060 0 {lab=up}
N 1060 60 1060 130 {lab=vss}
N 1200 -130 1200 -90 {lab=vdd}
N 1200 90 1200 130 {lab=vss}
N 1200 -30 1200 30 {lab=up}
N 1160 -60 1140 -60 {lab=upb}
N 1140 -60 1140 60 {lab=upb}
N 1140 60 1160 60 {lab=upb}
N 1140 0 1110 0 {lab=upb}
N 1200 0 1260 0 {lab=up}
N 1200 -60 1230 -60 {lab=vdd}
N 1200 60 1230 60 {lab=vss}
N -100 250 1300 250 {lab=vdd}
N -100 510 1300 510 {lab=vss}
N 0 250 0 260 {lab=vdd}
N 0 320 0 330 {lab=na_d}
N 0 390 0 440 {lab=a_d}
N 0 500 0 510 {lab=vss}
N -40 290 -70 290 {lab=rst}
N -70 290 -70 470 {lab=rst}
N -70 470 -40 470 {lab=rst}
N 0 290 30 290 {lab=vdd}
N 0 360 30 360 {lab=vdd}
N 0 470 30 470 {lab=vss}
N 160 250 160 290 {lab=vdd}
N 160 350 160 380 {lab=b_d}
N 160 440 160 450 {lab=nb_d}
N 120 320 100 320 {lab=a_d}
N 100 320 100 410 {lab=a_d}
N 100 410 120 410 {lab=a_d}
N 0 400 100 400 {lab=a_d}
N 160 320 190 320 {lab=vdd}
N 160 410 190 410 {lab=vss}
N 160 480 190 480 {lab=vss}
N 320 250 320 290 {lab=vdd}
N 320 470 320 510 {lab=vss}
N 320 350 320 410 {lab=q_d}
N 280 320 260 320 {lab=b_d}
N 260 320 260 440 {lab=b_d}
N 260 440 280 440 {lab=b_d}
N 160 365 260 365 {lab=b_d}
N 320 320 350 320 {lab=vdd}
N 320 440 350 440 {lab=vss}
N 320 380 420 380 {lab=q_d}
N 480 250 480 290 {lab=vdd}
N 480 470 480 510 {lab=vss}
N 480 350 480 410 {lab=b_d}
N 440 320 420 320 {lab=q_d}
N 420 320 420 440 {lab=q_d}
N 420 440 440 440 {lab=q_d}
N 480 380 520 380 {lab=b_d}
N 480 320 510 320 {lab=vdd}
N 480 440 510 440 {lab=vss}
N 640 350 640 320 {lab=b_d}
N 740 350 740 320 {lab=b_d}
N 640 320 740 320 {lab=b_d}
N 690 320 690 290 {lab=b_d}
N 640 410 640 440 {lab=bt_d}
N 740 410 740 440 {lab=bt_d}
N 640 440 740 440 {lab=bt_d}
N 640 380 670 380 {lab=vss}
N 740 380 710 380 {lab=vdd}
N 920 250 920 290 {lab=vdd}
N 920 470 920 510 {lab=vss}
N 920 350 920 410 {lab=r_d}
N 880 320 860 320 {lab=q_d}
N 860 320 860 440 {lab=q_d}
N 860 440 880 440 {lab=q_d}
N 860 380 830 380 {lab=q_d}
N 920 380 980 380 {lab=r_d}
N 920 320 950 320 {lab=vdd}
N 920 440 950 440 {lab=vss}
N 1120 250 1120 290 {lab=vdd}
N 1120 470 1120 510 {lab=vss}
N 1120 350 1120 410 {lab=q2_d}
N 1080 320 1060 320 {lab=bt_d}
N 1060 320 1060 440 {lab=bt_d}
N 1060 440 1080 440 {lab=bt_d}
N 1060 380 1030 380 {lab=bt_d}
N 1120 380 1180 380 {lab=q2_d}
N 1120 320 1150 320 {lab=vdd}
N 1120 440 1150 440 {lab=vss}
N -100 570 1300 570 {lab=vdd}
N -100 830 1300 830 {lab=vss}
N 0 570 0 610 {lab=vdd}
N 0 790 0 830 {lab=vss}
N 0 670 0 730 {lab=x1_d}
N -40 640 -60 640 {lab=q_d}
N -60 640 -60 760 {lab=q_d}
N -60 760 -40 760 {lab=q_d}
N -60 700 -90 700 {lab=q_d}
N 0 640 30 640 {lab=vdd}
N 0 760 30 760 {lab=vss}
N 0 700 100 700 {lab=x1_d}
N 160 570 160 610 {lab=vdd}
N 160 790 160 830 {lab=vss}
N 160 670 160 730 {lab=x2_d}
N 120 640 100 640 {lab=x1_d}
N 100 640 100 760 {lab=x1_d}
N 100 760 120 760 {lab=x1_d}
N 160 640 190 640 {lab=vdd}
N 160 760 190 760 {lab=vss}
N 160 700 260 700 {lab=x2_d}
N 320 570 320 610 {lab=vdd}
N 320 790 320 830 {lab=vss}
N 320 670 320 730 {lab=x3_d}
N 280 640 260 640 {lab=x2_d}
N 260 640 260 760 {lab=x2_d}
N 260 760 280 760 {lab=x2_d}
N 320 640 350 640 {lab=vdd}
N 320 760 350 760 {lab=vss}
N 320 700 420 700 {lab=x3_d}
N 480 570 480 610 {lab=vdd}
N 480 790 480 830 {lab=vss}
N 480 670 480 730 {lab=x4_d}
N 440 640 420 640 {lab=x3_d}
N 420 640 420 760 {lab=x3_d}
N 420 760 440 760 {lab=x3_d}
N 480 640 510 640 {lab=vdd}
N 480 760 510 760 {lab=vss}
N 480 700 580 700 {lab=x4_d}
N 640 570 640 610 {lab=vdd}
N 640 790 640 830 {lab=vss}
N 640 670 640 730 {lab=bl_d}
N 600 640 580 640 {lab=x4_d}
N 580 640 580 760 {lab=x4_d}
N 580 760 600 760 {lab=x4_d}
N 640 640 670 640 {lab=vdd}
N 640 760 670 760 {lab=vss}
N 640 700 740 700 {lab=bl_d}
N 740 700 740 610 {lab=bl_d}
N 740 610 760 610 {lab=bl_d}
N 800 570 800 580 {lab=vdd}
N 800 640 800 650 {lab=nvb_d}
N 800 710 800 750 {lab=nv_d}
N 800 750 840 750 {lab=nv_d}
N 800 810 800 830 {lab=vss}
N 840 810 840 830 {lab=vss}
N 800 610 830 610 {lab=vdd}
N 800 680 830 680 {lab=vdd}
N 800 780 840 780 {lab=vss}
N 800 730 940 730 {lab=nv_d}
N 1000 570 1000 610 {lab=vdd}
N 1000 790 1000 830 {lab=vss}
N 1000 670 1000 730 {lab=dnb}
N 960 640 940 640 {lab=nv_d}
N 940 640 940 760 {lab=nv_d}
N 940 760 960 760 {lab=nv_d}
N 1000 640 1030 640 {lab=vdd}
N 1000 760 1030 760 {lab=vss}
N 1000 700 1060 700 {lab=dnb}
N 1060 760 1060 830 {lab=vss}
N 1200 570 1200 610 {lab=vdd}
N 1200 790 1200 830 {lab=vss}
N 1200 670 1200 730 {lab=dnb}
N 1160 640 1140 640 {lab=dn}
N 1140 640 1140 760 {lab=dn}
N 1140 760 1160 760 {lab=dn}
N 1140 700 1110 700 {lab=dn}
N 1200 700 1260 700 {lab=dnb}
N 1200 640 1230 640 {lab=vdd}
N 1200 760 1230 760 {lab=vss}
N -100 890 1300 890 {lab=vdd}
N -100 1150 1300 1150 {lab=vss}
N 0 890 0 930 {lab=vdd}
N 0 1110 0 1150 {lab=vss}
N 0 990 0 1050 {lab=y1_d}
N -40 960 -60 960 {lab=bt_d}
N -60 960 -60 1080 {lab=bt_d}
N -60 1080 -40 1080 {lab=bt_d}
N -60 1020 -90 1020 {lab=bt_d}
N 0 960 30 960 {lab=vdd}
N 0 1080 30 1080 {lab=vss}
N 0 1020 100 1020 {lab=y1_d}
N 160 890 160 930 {lab=vdd}
N 160 1110 160 1150 {lab=vss}
N 160 990 160 1050 {lab=y2_d}
N 120 960 100 960 {lab=y1_d}
N 100 960 100 1080 {lab=y1_d}
N 100 1080 120 1080 {lab=y1_d}
N 160 960 190 960 {lab=vdd}
N 160 1080 190 1080 {lab=vss}
N 160 1020 260 1020 {lab=y2_d}
N 320 890 320 930 {lab=vdd}
N 320 1110 320 1150 {lab=vss}
N 320 990 320 1050 {lab=y3_d}
N 280 960 260 960 {lab=y2_d}
N 260 960 260 1080 {lab=y2_d}
N 260 1080 280 1080 {lab=y2_d}
N 320 960 350 960 {lab=vdd}
N 320 1080 350 1080 {lab=vss}
N 320 1020 420 1020 {lab=y3_d}
N 480 890 480 930 {lab=vdd}
N 480 1110 480 1150 {lab=vss}
N 480 990 480 1050 {lab=y4_d}
N 440 960 420 960 {lab=y3_d}
N 420 960 420 1080 {lab=y3_d}
N 420 1080 440 1080 {lab=y3_d}
N 480 960 510 960 {lab=vdd}
N 480 1080 510 1080 {lab=vss}
N 480 1020 580 1020 {lab=y4_d}
N 640 890 640 930 {lab=vdd}
N 640 1110 640 1150 {lab=vss}
N 640 990 640 1050 {lab=ql_d}
N 600 960 580 960 {lab=y4_d}
N 580 960 580 1080 {lab=y4_d}
N 580 1080 600 1080 {lab=y4_d}
N 640 960 670 960 {lab=vdd}
N 640 1080 670 1080 {lab=vss}
N 640 1020 700 1020 {lab=ql_d}
N 800 890 800 930 {lab=vdd}
N 840 890 840 930 {lab=vdd}
N 800 990 840 990 {lab=nu_d}
N 800 990 800 1020 {lab=nu_d}
N 800 1080 800 1090 {lab=nnu_d}
N 800 960 840 960 {lab=vdd}
N 800 1050 830 1050 {lab=vss}
N 800 1120 830 1120 {lab=vss}
N 800 1005 940 1005 {lab=nu_d}
N 1000 890 1000 930 {lab=vdd}
N 1000 1110 1000 1150 {lab=vss}
N 1000 990 1000 1050 {lab=dn}
N 960 960 940 960 {lab=nu_d}
N 940 960 940 1080 {lab=nu_d}
N 940 1080 960 1080 {lab=nu_d}
N 1000 960 1030 960 {lab=vdd}
N 1000 1080 1030 1080 {lab=vss}
N 1000 1020 1060 1020 {lab=dn}
N 1060 1080 1060 1150 {lab=vss}
N 1200 890 1200 930 {lab=vdd}
N 1200 1110 1200 1150 {lab=vss}
N 1200 990 1200 1050 {lab=dn}
N 1160 960 1140 960 {lab=dnb}
N 1140 960 1140 1080 {lab=dnb}
N 1140 1080 1160 1080 {lab=dnb}
N 1140 1020 1110 1020 {lab=dnb}
N 1200 1020 1260 1020 {lab=dn}
N 1200 960 1230 960 {lab=vdd}
N 1200 1080 1230 1080 {lab=vss}
N -100 1270 600 1270 {lab=vdd}
N -100 1530 600 1530 {lab=vss}
N 0 1270 0 1310 {lab=vdd}
N 40 1270 40 1310 {lab=vdd}
N 0 1370 40 1370 {lab=rsb}
N 0 1370 0 1400 {lab=rsb}
N 0 1460 0 1470 {lab=nn}
N 0 1340 40 1340 {lab=vdd}
N 0 1430 30 1430 {lab=vss}
N 0 1500 30 1500 {lab=vss}
N 0 1385 160 1385 {lab=rsb}
N 160 1385 160 1400 {lab=rsb}
N 100 1445 100 1530 {lab=vss}
N 160 1460 160 1470 {lab=rc}
N 160 1470 300 1470 {lab=rc}
N 300 1500 330 1500 {lab=vss}
N 300 1470 350 1470 {lab=rc}
N 350 1470 350 1400 {lab=rc}
N 350 1400 400 1400 {lab=rc}
N 420 1340 400 1340 {lab=rc}
N 400 1340 400 1460 {lab=rc}
N 400 1460 420 1460 {lab=rc}
N 460 1270 460 1310 {lab=vdd}
N 460 1490 460 1530 {lab=vss}
N 460 1370 460 1430 {lab=rst}
N 460 1400 520 1400 {lab=rst}
N 460 1340 490 1340 {lab=vdd}
N 460 1460 490 1460 {lab=vss}
N 520 1460 520 1530 {lab=vss}
C {lab_pin.sym} -100 -770 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -510 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -730 0 0 {name=PA1U l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -660 0 0 {name=PA2U l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -550 0 0 {name=NAU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -70 -600 0 0 {name=l3 sig_type=std_logic lab=rst}
C {lab_pin.sym} -40 -660 0 0 {name=l4 sig_type=std_logic lab=ref}
C {lab_pin.sym} 30 -730 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 -660 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 -550 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 -695 0 0 {name=l8 sig_type=std_logic lab=na_u}
C {lab_wire.sym} 0 -615 0 0 {name=l9 sig_type=std_logic lab=a_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -700 0 0 {name=PBU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -610 0 0 {name=NB1U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -540 0 0 {name=NB2U l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -540 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 190 -700 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 -610 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 190 -540 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 160 -575 0 0 {name=l14 sig_type=std_logic lab=nb_u}
C {lab_wire.sym} 210 -655 0 0 {name=l15 sig_type=std_logic lab=b_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=PQU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -580 0 0 {name=NQU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -700 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 -580 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 370 -640 0 0 {name=l18 sig_type=std_logic lab=q_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -700 0 0 {name=PKU l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -580 0 0 {name=NKU l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 -700 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 -580 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -640 0 1 {name=l21 sig_type=std_logic lab=b_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -640 2 1 {name=NTU l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -640 0 1 {name=PTU l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -640 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -640 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 -640 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 -640 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 -730 0 1 {name=l26 sig_type=std_logic lab=b_u}
C {lab_wire.sym} 690 -580 0 0 {name=l27 sig_type=std_logic lab=bt_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -700 0 0 {name=PRU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -580 0 0 {name=NRU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -640 0 0 {name=l28 sig_type=std_logic lab=q_u}
C {lab_pin.sym} 980 -640 0 1 {name=l29 sig_type=std_logic lab=r_u}
C {lab_pin.sym} 950 -700 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 -580 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -700 0 0 {name=PQ2U l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -580 0 0 {name=NQ2U l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 -640 0 0 {name=l32 sig_type=std_logic lab=bt_u}
C {lab_pin.sym} 1180 -640 0 1 {name=l33 sig_type=std_logic lab=q2_u}
C {lab_pin.sym} 1150 -700 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 -580 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -450 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -190 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -380 0 0 {name=PX1U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -260 0 0 {name=NX1U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 -320 0 0 {name=l38 sig_type=std_logic lab=q_u}
C {lab_pin.sym} 30 -380 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 -260 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_wire.sym} 50 -320 0 0 {name=l41 sig_type=std_logic lab=x1_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -380 0 0 {name=PX2U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -260 0 0 {name=NX2U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 -380 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 -260 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 210 -320 0 0 {name=l44 sig_type=std_logic lab=x2_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=PX3U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=NX3U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -380 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 -260 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} 370 -320 0 0 {name=l47 sig_type=std_logic lab=x3_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -380 0 0 {name=PX4U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -260 0 0 {name=NX4U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 -380 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 -260 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_wire.sym} 530 -320 0 0 {name=l50 sig_type=std_logic lab=x4_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -380 0 0 {name=PX5U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -260 0 0 {name=NX5U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -380 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 -260 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_wire.sym} 690 -320 0 0 {name=l53 sig_type=std_logic lab=bl_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -410 0 0 {name=PV1U l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -340 0 0 {name=PV2U l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -240 0 0 {name=NV1U l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -240 0 1 {name=NV2U l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -340 0 0 {name=l54 sig_type=std_logic lab=r_u}
C {lab_pin.sym} 760 -240 0 0 {name=l55 sig_type=std_logic lab=r_u}
C {lab_pin.sym} 880 -240 0 1 {name=l56 sig_type=std_logic lab=bl_u}
C {lab_pin.sym} 830 -410 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 -340 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -240 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_wire.sym} 800 -375 0 0 {name=l60 sig_type=std_logic lab=nvb_u}
C {lab_wire.sym} 870 -290 0 0 {name=l61 sig_type=std_logic lab=nv_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -380 0 0 {name=PVOU l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -260 0 0 {name=NVOU l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 -380 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -260 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -320 0 1 {name=l64 sig_type=std_logic lab=upb}
C {capa.sym} 1060 -290 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -380 0 0 {name=PK1U l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -260 0 0 {name=NK1U l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 -320 0 0 {name=l65 sig_type=std_logic lab=up}
C {lab_pin.sym} 1260 -320 0 1 {name=l66 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1230 -380 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 -260 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -130 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 130 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -60 0 0 {name=PY1U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 60 0 0 {name=NY1U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 0 0 0 {name=l71 sig_type=std_logic lab=bt_u}
C {lab_pin.sym} 30 -60 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 60 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_wire.sym} 50 0 0 0 {name=l74 sig_type=std_logic lab=y1_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=PY2U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 60 0 0 {name=NY2U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 -60 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 60 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_wire.sym} 210 0 0 0 {name=l77 sig_type=std_logic lab=y2_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=PY3U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=NY3U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -60 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 60 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_wire.sym} 370 0 0 0 {name=l80 sig_type=std_logic lab=y3_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -60 0 0 {name=PY4U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=NY4U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 -60 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 60 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_wire.sym} 530 0 0 0 {name=l83 sig_type=std_logic lab=y4_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -60 0 0 {name=PY5U l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=NY5U l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -60 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 60 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l86 sig_type=std_logic lab=ql_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -60 0 0 {name=PU1U l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -60 0 1 {name=PU2U l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 30 0 0 {name=NU1U l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 100 0 0 {name=NU2U l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -60 0 0 {name=l87 sig_type=std_logic lab=q2_u}
C {lab_pin.sym} 880 -60 0 1 {name=l88 sig_type=std_logic lab=ql_u}
C {lab_pin.sym} 760 30 0 0 {name=l89 sig_type=std_logic lab=q2_u}
C {lab_pin.sym} 760 100 0 0 {name=l90 sig_type=std_logic lab=ql_u}
C {lab_pin.sym} 820 -60 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 30 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 100 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_wire.sym} 800 65 0 0 {name=l94 sig_type=std_logic lab=nnu_u}
C {lab_wire.sym} 870 -15 0 0 {name=l95 sig_type=std_logic lab=nu_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -60 0 0 {name=PUOU l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 60 0 0 {name=NUOU l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 -60 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 60 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l98 sig_type=std_logic lab=up}
C {capa.sym} 1060 30 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -60 0 0 {name=PK2U l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 60 0 0 {name=NK2U l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 0 0 0 {name=l99 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1260 0 0 1 {name=l100 sig_type=std_logic lab=up}
C {lab_pin.sym} 1230 -60 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 60 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 250 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 510 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 290 0 0 {name=PA1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 360 0 0 {name=PA2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 470 0 0 {name=NAD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -70 420 0 0 {name=l203 sig_type=std_logic lab=rst}
C {lab_pin.sym} -40 360 0 0 {name=l204 sig_type=std_logic lab=fb}
C {lab_pin.sym} 30 290 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 360 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 470 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 325 0 0 {name=l208 sig_type=std_logic lab=na_d}
C {lab_wire.sym} 0 405 0 0 {name=l209 sig_type=std_logic lab=a_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 320 0 0 {name=PBD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 410 0 0 {name=NB1D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 480 0 0 {name=NB2D l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 480 0 0 {name=l210 sig_type=std_logic lab=fb}
C {lab_pin.sym} 190 320 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 410 0 1 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 190 480 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_wire.sym} 160 445 0 0 {name=l214 sig_type=std_logic lab=nb_d}
C {lab_wire.sym} 210 365 0 0 {name=l215 sig_type=std_logic lab=b_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 320 0 0 {name=PQD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=NQD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 320 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 440 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_wire.sym} 370 380 0 0 {name=l218 sig_type=std_logic lab=q_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 320 0 0 {name=PKD l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 440 0 0 {name=NKD l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 320 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 440 0 1 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 380 0 1 {name=l221 sig_type=std_logic lab=b_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 380 2 1 {name=NTD l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 380 0 1 {name=PTD l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 380 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 380 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 670 380 0 1 {name=l224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 710 380 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 290 0 1 {name=l226 sig_type=std_logic lab=b_d}
C {lab_wire.sym} 690 440 0 0 {name=l227 sig_type=std_logic lab=bt_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=PRD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=NRD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 380 0 0 {name=l228 sig_type=std_logic lab=q_d}
C {lab_pin.sym} 980 380 0 1 {name=l229 sig_type=std_logic lab=r_d}
C {lab_pin.sym} 950 320 0 1 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 950 440 0 1 {name=l231 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 320 0 0 {name=PQ2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 440 0 0 {name=NQ2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 380 0 0 {name=l232 sig_type=std_logic lab=bt_d}
C {lab_pin.sym} 1180 380 0 1 {name=l233 sig_type=std_logic lab=q2_d}
C {lab_pin.sym} 1150 320 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 440 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 570 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 830 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 640 0 0 {name=PX1D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 760 0 0 {name=NX1D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 700 0 0 {name=l238 sig_type=std_logic lab=q_d}
C {lab_pin.sym} 30 640 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 760 0 1 {name=l240 sig_type=std_logic lab=vss}
C {lab_wire.sym} 50 700 0 0 {name=l241 sig_type=std_logic lab=x1_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 640 0 0 {name=PX2D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 760 0 0 {name=NX2D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 640 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 760 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_wire.sym} 210 700 0 0 {name=l244 sig_type=std_logic lab=x2_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 640 0 0 {name=PX3D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 760 0 0 {name=NX3D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 640 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 760 0 1 {name=l246 sig_type=std_logic lab=vss}
C {lab_wire.sym} 370 700 0 0 {name=l247 sig_type=std_logic lab=x3_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 640 0 0 {name=PX4D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 760 0 0 {name=NX4D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 640 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 760 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_wire.sym} 530 700 0 0 {name=l250 sig_type=std_logic lab=x4_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 640 0 0 {name=PX5D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 760 0 0 {name=NX5D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 640 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 760 0 1 {name=l252 sig_type=std_logic lab=vss}
C {lab_wire.sym} 690 700 0 0 {name=l253 sig_type=std_logic lab=bl_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 610 0 0 {name=PV1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 680 0 0 {name=PV2D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=NV1D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 780 0 1 {name=NV2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 680 0 0 {name=l254 sig_type=std_logic lab=r_d}
C {lab_pin.sym} 760 780 0 0 {name=l255 sig_type=std_logic lab=r_d}
C {lab_pin.sym} 880 780 0 1 {name=l256 sig_type=std_logic lab=bl_d}
C {lab_pin.sym} 830 610 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 680 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 780 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_wire.sym} 800 645 0 0 {name=l260 sig_type=std_logic lab=nvb_d}
C {lab_wire.sym} 870 730 0 0 {name=l261 sig_type=std_logic lab=nv_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 640 0 0 {name=PVOD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=NVOD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 640 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 760 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 700 0 1 {name=l264 sig_type=std_logic lab=dnb}
C {capa.sym} 1060 730 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 640 0 0 {name=PK1D l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 760 0 0 {name=NK1D l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 700 0 0 {name=l265 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1260 700 0 1 {name=l266 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1230 640 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 760 0 1 {name=l268 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 890 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1150 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 960 0 0 {name=PY1D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1080 0 0 {name=NY1D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 1020 0 0 {name=l271 sig_type=std_logic lab=bt_d}
C {lab_pin.sym} 30 960 0 1 {name=l272 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 1080 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_wire.sym} 50 1020 0 0 {name=l274 sig_type=std_logic lab=y1_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 960 0 0 {name=PY2D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1080 0 0 {name=NY2D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 960 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 1080 0 1 {name=l276 sig_type=std_logic lab=vss}
C {lab_wire.sym} 210 1020 0 0 {name=l277 sig_type=std_logic lab=y2_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=PY3D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1080 0 0 {name=NY3D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 960 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 1080 0 1 {name=l279 sig_type=std_logic lab=vss}
C {lab_wire.sym} 370 1020 0 0 {name=l280 sig_type=std_logic lab=y3_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 960 0 0 {name=PY4D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1080 0 0 {name=NY4D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 960 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 510 1080 0 1 {name=l282 sig_type=std_logic lab=vss}
C {lab_wire.sym} 530 1020 0 0 {name=l283 sig_type=std_logic lab=y4_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 960 0 0 {name=PY5D l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1080 0 0 {name=NY5D l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 960 0 1 {name=l284 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 670 1080 0 1 {name=l285 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 1020 0 1 {name=l286 sig_type=std_logic lab=ql_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 960 0 0 {name=PU1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 960 0 1 {name=PU2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1050 0 0 {name=NU1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1120 0 0 {name=NU2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 960 0 0 {name=l287 sig_type=std_logic lab=q2_d}
C {lab_pin.sym} 880 960 0 1 {name=l288 sig_type=std_logic lab=ql_d}
C {lab_pin.sym} 760 1050 0 0 {name=l289 sig_type=std_logic lab=q2_d}
C {lab_pin.sym} 760 1120 0 0 {name=l290 sig_type=std_logic lab=ql_d}
C {lab_pin.sym} 820 960 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 830 1050 0 1 {name=l292 sig_type=std_logic lab=vss}
C {lab_pin.sym} 830 1120 0 1 {name=l293 sig_type=std_logic lab=vss}
C {lab_wire.sym} 800 1085 0 0 {name=l294 sig_type=std_logic lab=nnu_d}
C {lab_wire.sym} 870 1005 0 0 {name=l295 sig_type=std_logic lab=nu_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 960 0 0 {name=PUOD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1080 0 0 {name=NUOD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 960 0 1 {name=l296 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 1080 0 1 {name=l297 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1020 0 1 {name=l298 sig_type=std_logic lab=dn}
C {capa.sym} 1060 1050 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 960 0 0 {name=PK2D l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1080 0 0 {name=NK2D l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 1020 0 0 {name=l299 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1260 1020 0 1 {name=l300 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1230 960 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 1080 0 1 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 1270 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1530 0 0 {name=l402 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1340 0 0 {name=PN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 1340 0 1 {name=PN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1430 0 0 {name=NN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 1500 0 0 {name=NN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1340 0 0 {name=l403 sig_type=std_logic lab=q_u}
C {lab_pin.sym} 80 1340 0 1 {name=l404 sig_type=std_logic lab=q_d}
C {lab_pin.sym} -40 1430 0 0 {name=l405 sig_type=std_logic lab=q_u}
C {lab_pin.sym} -40 1500 0 0 {name=l406 sig_type=std_logic lab=q_d}
C {lab_pin.sym} 20 1340 0 0 {name=l407 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 1430 0 1 {name=l408 sig_type=std_logic lab=vss}
C {lab_pin.sym} 30 1500 0 1 {name=l409 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 1465 0 0 {name=l410 sig_type=std_logic lab=nn}
C {lab_wire.sym} 60 1385 0 0 {name=l411 sig_type=std_logic lab=rsb}
C {capa.sym} 100 1415 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/rppd.sym} 160 1430 0 0 {name=R1 w=0.5e-6 l=26.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 230 1470 0 0 {name=l412 sig_type=std_logic lab=rc}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1500 0 0 {name=NC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1500 0 0 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 1500 0 1 {name=l414 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1340 0 0 {name=PS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1460 0 0 {name=NS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 490 1340 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 490 1460 0 1 {name=l416 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1400 0 1 {name=l417 sig_type=std_logic lab=rst}
C {capa.sym} 520 1430 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
