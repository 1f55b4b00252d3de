* Integrator capacitors and switches
.subckt intcap vdd vss vinp vinn vrp vrn vcm sump sumn outp outn ph1 ph1d ph2 ph2d rst inv0 inv1 inv2 swap half ref_en d db
XMBPH1AN ph1_b ph1 vss vss nfet_01v8 L=0.15 W=0.5 ; ph1 input buffer
XMBPH1AP ph1_b ph1 vdd vdd pfet_01v8 L=0.15 W=1 ; ph1 input buffer
XMBPH1BN ph1_t ph1_b vss vss nfet_01v8 L=0.15 W=0.5 ; ph1 restored
XMBPH1BP ph1_t ph1_b vdd vdd pfet_01v8 L=0.15 W=1 ; ph1 restored
XMBPH1DAN ph1d_b ph1d vss vss nfet_01v8 L=0.15 W=0.5 ; ph1d input buffer
XMBPH1DAP ph1d_b ph1d vdd vdd pfet_01v8 L=0.15 W=1 ; ph1d input buffer
XMBPH1DBN ph1d_t ph1d_b vss vss nfet_01v8 L=0.15 W=0.5 ; ph1d restored
XMBPH1DBP ph1d_t ph1d_b vdd vdd pfet_01v8 L=0.15 W=1 ; ph1d restored
XMBPH2AN ph2_b ph2 vss vss nfet_01v8 L=0.15 W=0.5 ; ph2 input buffer
XMBPH2AP ph2_b ph2 vdd vdd pfet_01v8 L=0.15 W=1 ; ph2 input buffer
XMBPH2BN ph2_t ph2_b vss vss nfet_01v8 L=0.15 W=0.5 ; ph2 restored
XMBPH2BP ph2_t ph2_b vdd vdd pfet_01v8 L=0.15 W=1 ; ph2 restored
XMBPH2DAN ph2d_b ph2d vss vss nfet_01v8 L=0.15 W=0.5 ; ph2d input buffer
XMBPH2DAP ph2d_b ph2d vdd vdd pfet_01v8 L=0.15 W=1 ; ph2d input buffer
XMBPH2DBN ph2d_t ph2d_b vss vss nfet_01v8 L=0.15 W=0.5 ; ph2d restored
XMBPH2DBP ph2d_t ph2d_b vdd vdd pfet_01v8 L=0.15 W=1 ; ph2d restored
XMBRSTAN rst_b rst vss vss nfet_01v8 L=0.15 W=0.5 ; rst input buffer
XMBRSTAP rst_b rst vdd vdd pfet_01v8 L=0.15 W=1 ; rst input buffer
XMBRSTBN rst_t rst_b vss vss nfet_01v8 L=0.15 W=0.5 ; rst restored
XMBRSTBP rst_t rst_b vdd vdd pfet_01v8 L=0.15 W=1 ; rst restored
XMBINV0AN inv0_b inv0 vss vss nfet_01v8 L=0.15 W=0.5 ; inv0 input buffer
XMBINV0AP inv0_b inv0 vdd vdd pfet_01v8 L=0.15 W=1 ; inv0 input buffer
XMBINV0BN inv0_t inv0_b vss vss nfet_01v8 L=0.15 W=0.5 ; inv0 restored
XMBINV0BP inv0_t inv0_b vdd vdd pfet_01v8 L=0.15 W=1 ; inv0 restored
XMBINV1AN inv1_b inv1 vss vss nfet_01v8 L=0.15 W=0.5 ; inv1 input buffer
XMBINV1AP inv1_b inv1 vdd vdd pfet_01v8 L=0.15 W=1 ; inv1 input buffer
XMBINV1BN inv1_t inv1_b vss vss nfet_01v8 L=0.15 W=0.5 ; inv1 restored
XMBINV1BP inv1_t inv1_b vdd vdd pfet_01v8 L=0.15 W=1 ; inv1 restored
XMBINV2AN inv2_b inv2 vss vss nfet_01v8 L=0.15 W=0.5 ; inv2 input buffer
XMBINV2AP inv2_b inv2 vdd vdd pfet_01v8 L=0.15 W=1 ; inv2 input buffer
XMBINV2BN inv2_t inv2_b vss vss nfet_01v8 L=0.15 W=0.5 ; inv2 restored
XMBINV2BP inv2_t inv2_b vdd vdd pfet_01v8 L=0.15 W=1 ; inv2 restored
XMBSWAPAN swap_b swap vss vss nfet_01v8 L=0.15 W=0.5 ; swap input buffer
XMBSWAPAP swap_b swap vdd vdd pfet_01v8 L=0.15 W=1 ; swap input buffer
XMBSWAPBN swap_t swap_b vss vss nfet_01v8 L=0.15 W=0.5 ; swap restored
XMBSWAPBP swap_t swap_b vdd vdd pfet_01v8 L=0.15 W=1 ; swap restored
XMBHALFAN half_b half vss vss nfet_01v8 L=0.15 W=0.5 ; half input buffer
XMBHALFAP half_b half vdd vdd pfet_01v8 L=0.15 W=1 ; half input buffer
XMBHALFBN half_t half_b vss vss nfet_01v8 L=0.15 W=0.5 ; half restored
XMBHALFBP half_t half_b vdd vdd pfet_01v8 L=0.15 W=1 ; half restored
XMBREFENAN ref_en_b ref_en vss vss nfet_01v8 L=0.15 W=0.5 ; ref_en input buffer
XMBREFENAP ref_en_b ref_en vdd vdd pfet_01v8 L=0.15 W=1 ; ref_en input buffer
XMBREFENBN ref_en_t ref_en_b vss vss nfet_01v8 L=0.15 W=0.5 ; ref_en restored
XMBREFENBP ref_en_t ref_en_b vdd vdd pfet_01v8 L=0.15 W=1 ; ref_en restored
XMBDAN d_b d vss vss nfet_01v8 L=0.15 W=0.5 ; d input buffer
XMBDAP d_b d vdd vdd pfet_01v8 L=0.15 W=1 ; d input buffer
XMBDBN d_t d_b vss vss nfet_01v8 L=0.15 W=0.5 ; d restored
XMBDBP d_t d_b vdd vdd pfet_01v8 L=0.15 W=1 ; d restored
XMBDBAN db_b db vss vss nfet_01v8 L=0.15 W=0.5 ; db input buffer
XMBDBAP db_b db vdd vdd pfet_01v8 L=0.15 W=1 ; db input buffer
XMBDBBN db_t db_b vss vss nfet_01v8 L=0.15 W=0.5 ; db restored
XMBDBBP db_t db_b vdd vdd pfet_01v8 L=0.15 W=1 ; db restored
XMGNSHNA nsh swap_t vss vss nfet_01v8 L=0.15 W=0.5 ; no swap, no half
XMGNSHNB nsh half_t vss vss nfet_01v8 L=0.15 W=0.5 ; no swap, no half
XMGNSHPA gnshx swap_t vdd vdd pfet_01v8 L=0.15 W=2 ; no swap, no half
XMGNSHPB nsh half_t gnshx vdd pfet_01v8 L=0.15 W=2 ; no swap, no half
XMGINNA gin_b ph1d_t ginx vss nfet_01v8 L=0.15 W=1 ; direct input in ph1d
XMGINNB ginx nsh vss vss nfet_01v8 L=0.15 W=1 ; direct input in ph1d
XMGINPA gin_b ph1d_t vdd vdd pfet_01v8 L=0.15 W=1 ; direct input in ph1d
XMGINPB gin_b nsh vdd vdd pfet_01v8 L=0.15 W=1 ; direct input in ph1d
XMDINN gin gin_b vss vss nfet_01v8 L=0.15 W=1 ; input switch driver
XMDINP gin gin_b vdd vdd pfet_01v8 L=0.15 W=2 ; input switch driver
XMGSWNA gsw_b ph1d_t gswx vss nfet_01v8 L=0.15 W=1 ; swapped input in ph1d
XMGSWNB gswx swap_t vss vss nfet_01v8 L=0.15 W=1 ; swapped input in ph1d
XMGSWPA gsw_b ph1d_t vdd vdd pfet_01v8 L=0.15 W=1 ; swapped input in ph1d
XMGSWPB gsw_b swap_t vdd vdd pfet_01v8 L=0.15 W=1 ; swapped input in ph1d
XMDSWN gsw gsw_b vss vss nfet_01v8 L=0.15 W=1 ; swap switch driver
XMDSWP gsw gsw_b vdd vdd pfet_01v8 L=0.15 W=2 ; swap switch driver
XMGHFNA ghf_b ph1d_t ghfx vss nfet_01v8 L=0.15 W=1 ; VCM on the input plate in ph1d
XMGHFNB ghfx half_t vss vss nfet_01v8 L=0.15 W=1 ; VCM on the input plate in ph1d
XMGHFPA ghf_b ph1d_t vdd vdd pfet_01v8 L=0.15 W=1 ; VCM on the input plate in ph1d
XMGHFPB ghf_b half_t vdd vdd pfet_01v8 L=0.15 W=1 ; VCM on the input plate in ph1d
XMDHFN ghf ghf_b vss vss nfet_01v8 L=0.15 W=1 ; half switch driver
XMDHFP ghf ghf_b vdd vdd pfet_01v8 L=0.15 W=2 ; half switch driver
XMDCMBN gcm_b ph1_t vss vss nfet_01v8 L=0.15 W=1 ; ph1 top-plate driver
XMDCMBP gcm_b ph1_t vdd vdd pfet_01v8 L=0.15 W=2 ; ph1 top-plate driver
XMDCMN gcm gcm_b vss vss nfet_01v8 L=0.15 W=1 ; ph1 top-plate driver
XMDCMP gcm gcm_b vdd vdd pfet_01v8 L=0.15 W=2 ; ph1 top-plate driver
XMGSUMNA gsum_b ph2_t gsumx vss nfet_01v8 L=0.15 W=1 ; top plate to the summing node in ph2
XMGSUMNB gsumx ref_en_t vss vss nfet_01v8 L=0.15 W=1 ; top plate to the summing node in ph2
XMGSUMPA gsum_b ph2_t vdd vdd pfet_01v8 L=0.15 W=1 ; top plate to the summing node in ph2
XMGSUMPB gsum_b ref_en_t vdd vdd pfet_01v8 L=0.15 W=1 ; top plate to the summing node in ph2
XMDSUMN gsum gsum_b vss vss nfet_01v8 L=0.15 W=1 ; summing switch driver
XMDSUMP gsum gsum_b vdd vdd pfet_01v8 L=0.15 W=2 ; summing switch driver
XMGANA ga_b ph2d_t gax vss nfet_01v8 L=0.15 W=1.5 ; reference for d high in ph2d
XMGANB gax ref_en_t gay vss nfet_01v8 L=0.15 W=1.5 ; reference for d high in ph2d
XMGANC gay d_t vss vss nfet_01v8 L=0.15 W=1.5 ; reference for d high in ph2d
XMGAPA ga_b ph2d_t vdd vdd pfet_01v8 L=0.15 W=1 ; reference for d high in ph2d
XMGAPB ga_b ref_en_t vdd vdd pfet_01v8 L=0.15 W=1 ; reference for d high in ph2d
XMGAPC ga_b d_t vdd vdd pfet_01v8 L=0.15 W=1 ; reference for d high in ph2d
XMDAN ga ga_b vss vss nfet_01v8 L=0.15 W=1 ; reference driver
XMDAP ga ga_b vdd vdd pfet_01v8 L=0.15 W=2 ; reference driver
XMGBNA gb_b ph2d_t gbx vss nfet_01v8 L=0.15 W=1.5 ; reference for d low in ph2d
XMGBNB gbx ref_en_t gby vss nfet_01v8 L=0.15 W=1.5 ; reference for d low in ph2d
XMGBNC gby db_t vss vss nfet_01v8 L=0.15 W=1.5 ; reference for d low in ph2d
XMGBPA gb_b ph2d_t vdd vdd pfet_01v8 L=0.15 W=1 ; reference for d low in ph2d
XMGBPB gb_b ref_en_t vdd vdd pfet_01v8 L=0.15 W=1 ; reference for d low in ph2d
XMGBPC gb_b db_t vdd vdd pfet_01v8 L=0.15 W=1 ; reference for d low in ph2d
XMDBN gb gb_b vss vss nfet_01v8 L=0.15 W=1 ; reference driver
XMDBP gb gb_b vdd vdd pfet_01v8 L=0.15 W=2 ; reference driver
XMGSRNA gsr_b rst_t vss vss nfet_01v8 L=0.15 W=0.5 ; C3 short in reset and inv1
XMGSRNB gsr_b inv1_t vss vss nfet_01v8 L=0.15 W=0.5 ; C3 short in reset and inv1
XMGSRPA gsrx rst_t vdd vdd pfet_01v8 L=0.15 W=2 ; C3 short in reset and inv1
XMGSRPB gsr_b inv1_t gsrx vdd pfet_01v8 L=0.15 W=2 ; C3 short in reset and inv1
XMDSRN gsr gsr_b vss vss nfet_01v8 L=0.15 W=1 ; SR driver
XMDSRP gsr gsr_b vdd vdd pfet_01v8 L=0.15 W=2 ; SR driver
XMGSINA gsi_b inv0_t gsix vss nfet_01v8 L=0.15 W=1 ; C4 onto the output in inv0 ph2d
XMGSINB gsix ph2d_t vss vss nfet_01v8 L=0.15 W=1 ; C4 onto the output in inv0 ph2d
XMGSIPA gsi_b inv0_t vdd vdd pfet_01v8 L=0.15 W=1 ; C4 onto the output in inv0 ph2d
XMGSIPB gsi_b ph2d_t vdd vdd pfet_01v8 L=0.15 W=1 ; C4 onto the output in inv0 ph2d
XMDSIN gsi gsi_b vss vss nfet_01v8 L=0.15 W=1 ; SI driver
XMDSIP gsi gsi_b vdd vdd pfet_01v8 L=0.15 W=2 ; SI driver
XMGS9ANA g9x ph1_t vss vss nfet_01v8 L=0.15 W=0.5 ; between phases
XMGS9ANB g9x ph2_t vss vss nfet_01v8 L=0.15 W=0.5 ; between phases
XMGS9APA gs9ax ph1_t vdd vdd pfet_01v8 L=0.15 W=2 ; between phases
XMGS9APB g9x ph2_t gs9ax vdd pfet_01v8 L=0.15 W=2 ; between phases
XMGS9NA g9 g9x vss vss nfet_01v8 L=0.15 W=0.5 ; C4 summing plate at VCM through inv0, opens before SI
XMGS9NB g9 inv0_b vss vss nfet_01v8 L=0.15 W=0.5 ; C4 summing plate at VCM through inv0, opens before SI
XMGS9PA gs9x g9x vdd vdd pfet_01v8 L=0.15 W=2 ; C4 summing plate at VCM through inv0, opens before SI
XMGS9PB g9 inv0_b gs9x vdd pfet_01v8 L=0.15 W=2 ; C4 summing plate at VCM through inv0, opens before SI
XMDS9N g9_b g9 vss vss nfet_01v8 L=0.15 W=1 ; S9 driver
XMDS9P g9_b g9 vdd vdd pfet_01v8 L=0.15 W=2 ; S9 driver
XMGS10ANA g10x inv2_t gs10ax vss nfet_01v8 L=0.15 W=1 ; C4 output plate to VCM in inv2 ph2d
XMGS10ANB gs10ax ph2d_t vss vss nfet_01v8 L=0.15 W=1 ; C4 output plate to VCM in inv2 ph2d
XMGS10APA g10x inv2_t vdd vdd pfet_01v8 L=0.15 W=1 ; C4 output plate to VCM in inv2 ph2d
XMGS10APB g10x ph2d_t vdd vdd pfet_01v8 L=0.15 W=1 ; C4 output plate to VCM in inv2 ph2d
XMGS10BNA g10y inv0_t gs10bx vss nfet_01v8 L=0.15 W=1 ; and in inv0 ph1d, which clears C4
XMGS10BNB gs10bx ph1d_t vss vss nfet_01v8 L=0.15 W=1 ; and in inv0 ph1d, which clears C4
XMGS10BPA g10y inv0_t vdd vdd pfet_01v8 L=0.15 W=1 ; and in inv0 ph1d, which clears C4
XMGS10BPB g10y ph1d_t vdd vdd pfet_01v8 L=0.15 W=1 ; and in inv0 ph1d, which clears C4
XMGS10NA g10 g10x gs10x vss nfet_01v8 L=0.15 W=1 ; either
XMGS10NB gs10x g10y vss vss nfet_01v8 L=0.15 W=1 ; either
XMGS10PA g10 g10x vdd vdd pfet_01v8 L=0.15 W=1 ; either
XMGS10PB g10 g10y vdd vdd pfet_01v8 L=0.15 W=1 ; either
XMDS10N g10_b g10 vss vss nfet_01v8 L=0.15 W=1 ; S10 driver
XMDS10P g10_b g10 vdd vdd pfet_01v8 L=0.15 W=2 ; S10 driver
XMGS11NA g11_b inv2_t gs11x vss nfet_01v8 L=0.15 W=1 ; C4 summing plate onto the opposite summing node in inv2 ph2
XMGS11NB gs11x ph2_t vss vss nfet_01v8 L=0.15 W=1 ; C4 summing plate onto the opposite summing node in inv2 ph2
XMGS11PA g11_b inv2_t vdd vdd pfet_01v8 L=0.15 W=1 ; C4 summing plate onto the opposite summing node in inv2 ph2
XMGS11PB g11_b ph2_t vdd vdd pfet_01v8 L=0.15 W=1 ; C4 summing plate onto the opposite summing node in inv2 ph2
XMDS11N g11 g11_b vss vss nfet_01v8 L=0.15 W=1 ; S11 driver
XMDS11P g11 g11_b vdd vdd pfet_01v8 L=0.15 W=2 ; S11 driver
XC5P t5p a5p cap_mim_m3_1 W=10 L=10 ; C5 200 fF, bottom plate on the input side
XC3P sump outp cap_mim_m3_1 W=10 L=10 ; C3 200 fF for g = 1, bottom plate on the output
XC4P s4p o4p cap_mim_m3_1 W=10 L=10 ; C4 200 fF, matched to C3, top plate on the summing side
XMS5CPN t5p gcm vcm vss nfet_01v8 L=0.15 W=4 ; 13 ns with C5 at VCM, ss_cold
XMS5CPP t5p gcm_b vcm vdd pfet_01v8 L=0.15 W=4 ; 13 ns with C5 at VCM, ss_cold
XMS5SPN t5p gsum sump vss nfet_01v8 L=0.15 W=8 ; 33 kOhm at ss_cold, pole above 20 MHz in the loop
XMS5SPP t5p gsum_b sump vdd pfet_01v8 L=0.15 W=8 ; 33 kOhm at ss_cold, pole above 20 MHz in the loop
XMSINPN a5p gin vinp vss nfet_01v8 L=0.15 W=4 ; 13 ns with C5 at mid-rail, ss_cold
XMSINPP a5p gin_b vinp vdd pfet_01v8 L=0.15 W=4 ; 13 ns with C5 at mid-rail, ss_cold
XMSSWPN a5p gsw vinn vss nfet_01v8 L=0.15 W=4 ; as the direct input switch
XMSSWPP a5p gsw_b vinn vdd pfet_01v8 L=0.15 W=4 ; as the direct input switch
XMSHFPN a5p ghf vcm vss nfet_01v8 L=0.15 W=4 ; as the direct input switch
XMSHFPP a5p ghf_b vcm vdd pfet_01v8 L=0.15 W=4 ; as the direct input switch
XMRFPP a5p ga_b vrp vdd pfet_01v8 L=0.15 W=6 ; VRP by PMOS alone, 6 um holds the plate as firmly as the VRN NMOS at ff_hot
XMRFNP a5p gb vrn vss nfet_01v8 L=0.15 W=2 ; VRN by NMOS alone, 4 kOhm at ss_cold
XMSRPN sump gsr outp vss nfet_01v8 L=0.15 W=4 ; C3 short, reset settles in one phase
XMSRPP sump gsr_b outp vdd pfet_01v8 L=0.15 W=4 ; C3 short, reset settles in one phase
XMSIPN o4p gsi outp vss nfet_01v8 L=0.15 W=4 ; 13 ns with C4 at mid-rail, ss_cold
XMSIPP o4p gsi_b outp vdd pfet_01v8 L=0.15 W=4 ; 13 ns with C4 at mid-rail, ss_cold
XMS9PN s4p g9 vcm vss nfet_01v8 L=0.15 W=4 ; C4 summing plate at VCM
XMS9PP s4p g9_b vcm vdd pfet_01v8 L=0.15 W=4 ; C4 summing plate at VCM
XMS10PN o4p g10 vcm vss nfet_01v8 L=0.15 W=4 ; C4 output plate at VCM
XMS10PP o4p g10_b vcm vdd pfet_01v8 L=0.15 W=4 ; C4 output plate at VCM
XMS11PN s4p g11 sumn vss nfet_01v8 L=0.15 W=8 ; crossed for the sign, in the loop during inv2
XMS11PP s4p g11_b sumn vdd pfet_01v8 L=0.15 W=8 ; crossed for the sign, in the loop during inv2
Cwiresump sump vss 3f
Cwireoutp outp vss 5f
XC5N t5n a5n cap_mim_m3_1 W=10 L=10 ; C5 200 fF, bottom plate on the input side
XC3N sumn outn cap_mim_m3_1 W=10 L=10 ; C3 200 fF for g = 1, bottom plate on the output
XC4N s4n o4n cap_mim_m3_1 W=10 L=10 ; C4 200 fF, matched to C3, top plate on the summing side
XMS5CNN t5n gcm vcm vss nfet_01v8 L=0.15 W=4 ; 13 ns with C5 at VCM, ss_cold
XMS5CNP t5n gcm_b vcm vdd pfet_01v8 L=0.15 W=4 ; 13 ns with C5 at VCM, ss_cold
XMS5SNN t5n gsum sumn vss nfet_01v8 L=0.15 W=8 ; 33 kOhm at ss_cold, pole above 20 MHz in the loop
XMS5SNP t5n gsum_b sumn vdd pfet_01v8 L=0.15 W=8 ; 33 kOhm at ss_cold, pole above 20 MHz in the loop
XMSINNN a5n gin vinn vss nfet_01v8 L=0.15 W=4 ; 13 ns with C5 at mid-rail, ss_cold
XMSINNP a5n gin_b vinn vdd pfet_01v8 L=0.15 W=4 ; 13 ns with C5 at mid-rail, ss_cold
XMSSWNN a5n gsw vinp vss nfet_01v8 L=0.15 W=4 ; as the direct input switch
XMSSWNP a5n gsw_b vinp vdd pfet_01v8 L=0.15 W=4 ; as the direct input switch
XMSHFNN a5n ghf vcm vss nfet_01v8 L=0.15 W=4 ; as the direct input switch
XMSHFNP a5n ghf_b vcm vdd pfet_01v8 L=0.15 W=4 ; as the direct input switch
XMRFNN a5n ga vrn vss nfet_01v8 L=0.15 W=2 ; VRN by NMOS alone, 4 kOhm at ss_cold
XMRFPN a5n gb_b vrp vdd pfet_01v8 L=0.15 W=6 ; VRP by PMOS alone, 6 um holds the plate as firmly as the VRN NMOS at ff_hot
XMSRNN sumn gsr outn vss nfet_01v8 L=0.15 W=4 ; C3 short, reset settles in one phase
XMSRNP sumn gsr_b outn vdd pfet_01v8 L=0.15 W=4 ; C3 short, reset settles in one phase
XMSINN o4n gsi outn vss nfet_01v8 L=0.15 W=4 ; 13 ns with C4 at mid-rail, ss_cold
XMSINP o4n gsi_b outn vdd pfet_01v8 L=0.15 W=4 ; 13 ns with C4 at mid-rail, ss_cold
XMS9NN s4n g9 vcm vss nfet_01v8 L=0.15 W=4 ; C4 summing plate at VCM
XMS9NP s4n g9_b vcm vdd pfet_01v8 L=0.15 W=4 ; C4 summing plate at VCM
XMS10NN o4n g10 vcm vss nfet_01v8 L=0.15 W=4 ; C4 output plate at VCM
XMS10NP o4n g10_b vcm vdd pfet_01v8 L=0.15 W=4 ; C4 output plate at VCM
XMS11NN s4n g11 sump vss nfet_01v8 L=0.15 W=8 ; crossed for the sign, in the loop during inv2
XMS11NP s4n g11_b sump vdd pfet_01v8 L=0.15 W=8 ; crossed for the sign, in the loop during inv2
Cwiresumn sumn vss 3f
Cwireoutn outn vss 5f
.ends
