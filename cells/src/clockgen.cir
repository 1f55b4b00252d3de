* Non-overlapping clock phase generator
.subckt clockgen vdd vss clka ph1 ph1b ph1d ph2 ph2b ph2d step
XMI0N ckb clka vss vss nfet_01v8 L=0.15 W=0.42 ; input buffer
XMI0P ckb clka vdd vdd pfet_01v8 L=0.15 W=1 ; input buffer
XMI1N ck ckb vss vss nfet_01v8 L=0.15 W=0.42 ; true clock
XMI1P ck ckb vdd vdd pfet_01v8 L=0.15 W=1 ; true clock
XMA1N1 n1 ckb vss vss nfet_01v8 L=0.15 W=0.42 ; ph1 gate, NOR of ckb, ph2d and sdb
XMA1N2 n1 ph2d vss vss nfet_01v8 L=0.15 W=0.42 ; ph2d low before ph1 may rise
XMA1N3 n1 sdb vss vss nfet_01v8 L=0.15 W=0.42 ; step seen by the controller before ph1 rises
XMA1P1 a1a ckb vdd vdd pfet_01v8 L=0.15 W=1.5 ; series pull-up of the NOR
XMA1P2 a1b ph2d a1a vdd pfet_01v8 L=0.15 W=1.5 ; series pull-up of the NOR
XMA1P3 n1 sdb a1b vdd pfet_01v8 L=0.15 W=1.5 ; series pull-up of the NOR
XMX1N x1 n1 vss vss nfet_01v8 L=0.15 W=0.42 ; ph1 predriver
XMX1P x1 n1 vdd vdd pfet_01v8 L=0.15 W=1 ; ph1 predriver
XMPH1N ph1 x1 vss vss nfet_01v8 L=0.15 W=1.5 ; drives 200 fF in 2 ns at ss_cold
XMPH1P ph1 x1 vdd vdd pfet_01v8 L=0.15 W=3.5 ; drives 200 fF in 2 ns at ss_cold
XMY1N y1 x1 vss vss nfet_01v8 L=0.15 W=0.42 ; ph1b predriver
XMY1P y1 x1 vdd vdd pfet_01v8 L=0.15 W=1 ; ph1b predriver
XMPH1BN ph1b y1 vss vss nfet_01v8 L=0.15 W=0.84 ; lighter ph1b load
XMPH1BP ph1b y1 vdd vdd pfet_01v8 L=0.15 W=2 ; lighter ph1b load
XRD1 x1 r1 vss res_high_po W=0.35 L=90 ; 90 kOhm into XCD1 and the restoring gate, sets the ph1d lag
XCD1 r1 vss cap_mim_m3_1 W=3 L=3 ; 20 fF
XMQ1N q1 r1 vss vss nfet_01v8 L=4 W=0.42 ; L=4 gate adds a delay that spreads less over corners than the RC
XMQ1P q1 r1 vdd vdd pfet_01v8 L=4 W=0.84 ; restores the RC edge
XMB1N1 pd1 n1 vss vss nfet_01v8 L=0.15 W=0.84 ; ph1d is ph1 or its delayed copy
XMB1N2 pd1 q1 vss vss nfet_01v8 L=0.15 W=0.84 ; ph1d is ph1 or its delayed copy
XMB1P1 b1a n1 vdd vdd pfet_01v8 L=0.15 W=2 ; series pull-up of the NOR
XMB1P2 pd1 q1 b1a vdd pfet_01v8 L=0.15 W=2 ; series pull-up of the NOR
XMPD1N ph1d pd1 vss vss nfet_01v8 L=0.15 W=1.5 ; drives 200 fF in 2 ns at ss_cold
XMPD1P ph1d pd1 vdd vdd pfet_01v8 L=0.15 W=3.5 ; drives 200 fF in 2 ns at ss_cold
XRD3 pd1 r3 vss res_high_po W=0.35 L=600 ; 600 kOhm into XCD3, holds ph2 off after ph1d falls
XCD3 r3 vss cap_mim_m3_1 W=3 L=3 ; 20 fF
XMQ3N q3 r3 vss vss nfet_01v8 L=2 W=0.42 ; restores the RC edge
XMQ3P q3 r3 vdd vdd pfet_01v8 L=2 W=0.84 ; restores the RC edge
XMA2N1 n2 ck vss vss nfet_01v8 L=0.15 W=0.42 ; ph2 gate, NOR of ck, ph1d, its delayed copy and sd
XMA2N2 n2 ph1d vss vss nfet_01v8 L=0.15 W=0.42 ; ph1d low before ph2 may rise
XMA2N3 n2 q3 vss vss nfet_01v8 L=0.15 W=0.42 ; gap after ph1d falls
XMA2N4 n2 sd vss vss nfet_01v8 L=0.15 W=0.42 ; step low before ph2 may rise, blocks runts
XMA2P1 a2a ck vdd vdd pfet_01v8 L=0.15 W=2 ; series pull-up of the NOR
XMA2P2 a2b ph1d a2a vdd pfet_01v8 L=0.15 W=2 ; series pull-up of the NOR
XMA2P3 a2c q3 a2b vdd pfet_01v8 L=0.15 W=2 ; series pull-up of the NOR
XMA2P4 n2 sd a2c vdd pfet_01v8 L=0.15 W=2 ; series pull-up of the NOR
XMX2N x2 n2 vss vss nfet_01v8 L=0.15 W=0.42 ; ph2 predriver
XMX2P x2 n2 vdd vdd pfet_01v8 L=0.15 W=1 ; ph2 predriver
XMPH2N ph2 x2 vss vss nfet_01v8 L=0.15 W=1.5 ; drives 200 fF in 2 ns at ss_cold
XMPH2P ph2 x2 vdd vdd pfet_01v8 L=0.15 W=3.5 ; drives 200 fF in 2 ns at ss_cold
XMY2N y2 x2 vss vss nfet_01v8 L=0.15 W=0.42 ; ph2b predriver
XMY2P y2 x2 vdd vdd pfet_01v8 L=0.15 W=1 ; ph2b predriver
XMPH2BN ph2b y2 vss vss nfet_01v8 L=0.15 W=0.84 ; lighter ph2b load
XMPH2BP ph2b y2 vdd vdd pfet_01v8 L=0.15 W=2 ; lighter ph2b load
XRD2 x2 r2 vss res_high_po W=0.35 L=90 ; 90 kOhm into XCD2 and the restoring gate, sets the ph2d lag
XCD2 r2 vss cap_mim_m3_1 W=3 L=3 ; 20 fF
XMQ2N q2 r2 vss vss nfet_01v8 L=4 W=0.42 ; restores the RC edge
XMQ2P q2 r2 vdd vdd pfet_01v8 L=4 W=0.84 ; restores the RC edge
XMB2N1 pd2 n2 vss vss nfet_01v8 L=0.15 W=0.84 ; ph2d is ph2 or its delayed copy
XMB2N2 pd2 q2 vss vss nfet_01v8 L=0.15 W=0.84 ; ph2d is ph2 or its delayed copy
XMB2P1 b2a n2 vdd vdd pfet_01v8 L=0.15 W=2 ; series pull-up of the NOR
XMB2P2 pd2 q2 b2a vdd pfet_01v8 L=0.15 W=2 ; series pull-up of the NOR
XMPD2N ph2d pd2 vss vss nfet_01v8 L=0.15 W=1.5 ; drives 200 fF in 2 ns at ss_cold
XMPD2P ph2d pd2 vdd vdd pfet_01v8 L=0.15 W=3.5 ; drives 200 fF in 2 ns at ss_cold
XRD4 pd2 r4 vss res_high_po W=0.35 L=300 ; 300 kOhm into XCD4, holds step off after ph2d falls
XCD4 r4 vss cap_mim_m3_1 W=3 L=3 ; 20 fF
XMQ4N q4 r4 vss vss nfet_01v8 L=2 W=0.42 ; restores the RC edge
XMQ4P q4 r4 vdd vdd pfet_01v8 L=2 W=0.84 ; restores the RC edge
XMA5N1 n5 ckb vss vss nfet_01v8 L=0.15 W=0.42 ; step gate, NOR of ckb, ph2d and its delayed copy
XMA5N2 n5 ph2d vss vss nfet_01v8 L=0.15 W=0.42 ; ph2d low before step rises
XMA5N3 n5 q4 vss vss nfet_01v8 L=0.15 W=0.42 ; gap after ph2d falls
XMA5P1 a5a ckb vdd vdd pfet_01v8 L=0.15 W=1.5 ; series pull-up of the NOR
XMA5P2 a5b ph2d a5a vdd pfet_01v8 L=0.15 W=1.5 ; series pull-up of the NOR
XMA5P3 n5 q4 a5b vdd pfet_01v8 L=0.15 W=1.5 ; series pull-up of the NOR
XMX5N x5 n5 vss vss nfet_01v8 L=0.15 W=0.42 ; step predriver
XMX5P x5 n5 vdd vdd pfet_01v8 L=0.15 W=1 ; step predriver
XMSTN step x5 vss vss nfet_01v8 L=0.15 W=0.42 ; light load, a bridge input
XMSTP step x5 vdd vdd pfet_01v8 L=0.15 W=1 ; light load, a bridge input
XRD5 x5 r5 vss res_high_po W=0.35 L=480 ; 480 kOhm into XCD5, the controller's time after step
XCD5 r5 vss cap_mim_m3_1 W=4.5 L=4.5 ; 45 fF
XMQ5N q5 r5 vss vss nfet_01v8 L=2 W=0.42 ; restores the RC edge
XMQ5P q5 r5 vdd vdd pfet_01v8 L=2 W=0.84 ; restores the RC edge
XMS5N1 sdb n5 s5a vss nfet_01v8 L=0.15 W=0.84 ; sd is step and its delayed copy, so it falls with step
XMS5N2 s5a q5 vss vss nfet_01v8 L=0.15 W=0.84 ; series pull-down of the NAND
XMS5P1 sdb n5 vdd vdd pfet_01v8 L=0.15 W=1 ; parallel pull-up of the NAND
XMS5P2 sdb q5 vdd vdd pfet_01v8 L=0.15 W=1 ; parallel pull-up of the NAND
XMSDN sd sdb vss vss nfet_01v8 L=0.15 W=0.42 ; sd for the ph2 gate
XMSDP sd sdb vdd vdd pfet_01v8 L=0.15 W=1 ; sd for the ph2 gate
Cwireph1 ph1 vss 40f
Cwireph1b ph1b vss 20f
Cwireph1d ph1d vss 40f
Cwireph2 ph2 vss 40f
Cwireph2b ph2b vss 20f
Cwireph2d ph2d vss 40f
Cwirestep step vss 5f
.ends
