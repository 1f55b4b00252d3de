* Switched-capacitor CMFB
.subckt cmfb vdd vss outp outn vcm cmc ib ph1 ph1b ph2 ph2b
XMR ib ib vss vss nfet_01v8 L=2 W=1 ; 100 nA reference, same density as the OTA's CM control device
XCR ib vss cap_mim_m3_1 W=10 L=10 ; holds the reference to vss
XMI1N s1 ph1b vss vss nfet_01v8 L=0.15 W=0.5 ; ph1 buffer from ph1b
XMI1P s1 ph1b vdd vdd pfet_01v8 L=0.15 W=1 ; ph1 buffer from ph1b
XMI2N s1b ph1 vss vss nfet_01v8 L=0.15 W=0.5 ; ph1b buffer from ph1
XMI2P s1b ph1 vdd vdd pfet_01v8 L=0.15 W=1 ; ph1b buffer from ph1
XMI3N s2 ph2b vss vss nfet_01v8 L=0.15 W=0.5 ; ph2 buffer from ph2b
XMI3P s2 ph2b vdd vdd pfet_01v8 L=0.15 W=1 ; ph2 buffer from ph2b
XMI4N s2b ph2 vss vss nfet_01v8 L=0.15 W=0.5 ; ph2b buffer from ph2
XMI4P s2b ph2 vdd vdd pfet_01v8 L=0.15 W=1 ; ph2b buffer from ph2
XCSP ap bp cap_mim_m3_1 W=5 L=5 ; 50 fF switched cap
XCSN an bn cap_mim_m3_1 W=5 L=5 ; matched to XCSP
XCHP outp cmc cap_mim_m3_1 W=5 L=5 ; 50 fF sense cap, equal to XCSP for half the error per cycle
XCHN outn cmc cap_mim_m3_1 W=5 L=5 ; matched to XCHP
XMAPN ap s1 vcm vss nfet_01v8 L=0.15 W=0.5 ; VCM in ph1, weak inversion is enough for 50 fF
XMAPP ap s1b vcm vdd pfet_01v8 L=0.15 W=0.5 ; PMOS half of the VCM gate
XMANN an s1 vcm vss nfet_01v8 L=0.15 W=0.5 ; matched to XMAPN
XMANP an s1b vcm vdd pfet_01v8 L=0.15 W=0.5 ; matched to XMAPP
XMBP bp s1 ib vss nfet_01v8 L=0.15 W=0.5 ; reference near 0.5 V, NMOS alone
XMBN bn s1 ib vss nfet_01v8 L=0.15 W=0.5 ; matched to XMBP
XMOPN ap s2 outp vss nfet_01v8 L=0.15 W=0.5 ; output in ph2, 0.4 to 1.4 V
XMOPP ap s2b outp vdd pfet_01v8 L=0.15 W=0.5 ; PMOS half of the output gate
XMONN an s2 outn vss nfet_01v8 L=0.15 W=0.5 ; matched to XMOPN
XMONP an s2b outn vdd pfet_01v8 L=0.15 W=0.5 ; matched to XMOPP
XMCP bp s2 cmc vss nfet_01v8 L=0.15 W=0.5 ; control node near 0.5 V, NMOS alone
XMCN bn s2 cmc vss nfet_01v8 L=0.15 W=0.5 ; matched to XMCP
XCL cmc vss cap_mim_m3_1 W=7 L=7 ; 100 fF divider, halves the CM loop gain for margin at 125 kHz
Cwirecmc cmc vss 2f
.ends
