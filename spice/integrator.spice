* Integrator: OTA, CMFB and capacitor network
.subckt integrator vdd vss vinp vinn vrp vrn vcm outp outn ph1 ph1b ph1d ph2 ph2b ph2d rst inv0 inv1 inv2 swap half ref_en d db ib_ota ib_cmfb
xota vdd vss sumn sump outp outn cmc ib_ota ota
xcmfb vdd vss outp outn vcm cmc ib_cmfb ph1 ph1b ph2 ph2b cmfb
xcap vdd vss vinp vinn vrp vrn vcm sump sumn outp outn ph1 ph1d ph2 ph2d rst inv0 inv1 inv2 swap half ref_en d db intcap
.ends
