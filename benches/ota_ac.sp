* Integrator OTA loop gain and phase margin

* supply, levels and clocks
vsup vdd 0 {vdd}
vcm vcm 0 0.9
vrp vrp 0 {0.9+vr/2}
vrn vrn 0 {0.9-vr/2}
vhi hi 0 {vdd}

* The loop is broken at the OTA outputs by a series AC source, so the network still loads the OTA.
* The summing nodes and the CMFB output have no DC path, so 1 GH inductors close them at DC only.

* fast dm: ref_en and d high in ph2: C5 on the summing node, C3 in feedback
iota_int_fast_dm vdd ibo_int_fast_dm 250n
icm_int_fast_dm vdd ibc_int_fast_dm 100n
xota_int_fast_dm vdd 0 sn_int_fast_dm sp_int_fast_dm yp_int_fast_dm yn_int_fast_dm cs_int_fast_dm ibo_int_fast_dm ota
vip_int_fast_dm yp_int_fast_dm op_int_fast_dm dc 0 ac 0.5
vin_int_fast_dm yn_int_fast_dm on_int_fast_dm dc 0 ac -0.5
ecs_int_fast_dm cs_int_fast_dm 0 vol='v(ibc_int_fast_dm) + 100*(v(fc_int_fast_dm) - 0.9)'
ecm_int_fast_dm cm_int_fast_dm 0 vol='(v(op_int_fast_dm) + v(on_int_fast_dm))/2'
lfc_int_fast_dm cm_int_fast_dm fc_int_fast_dm 1G
cfc_int_fast_dm fc_int_fast_dm 0 1
lsp_int_fast_dm sp_int_fast_dm op_int_fast_dm 1G
lsn_int_fast_dm sn_int_fast_dm on_int_fast_dm 1G
lcc_int_fast_dm cc_int_fast_dm ibc_int_fast_dm 1G
xcmfb_int_fast_dm vdd 0 op_int_fast_dm on_int_fast_dm vcm cc_int_fast_dm ibc_int_fast_dm 0 hi hi 0 cmfb
xcap_int_fast_dm vdd 0 vcm vcm vrp vrn vcm sp_int_fast_dm sn_int_fast_dm op_int_fast_dm on_int_fast_dm 0 0 hi hi 0 0 0 0 0 0 hi hi 0 intcap

* fast cm: ref_en and d high in ph2: C5 on the summing node, C3 in feedback
iota_int_fast_cm vdd ibo_int_fast_cm 250n
icm_int_fast_cm vdd ibc_int_fast_cm 100n
xota_int_fast_cm vdd 0 sn_int_fast_cm sp_int_fast_cm op_int_fast_cm on_int_fast_cm ci_int_fast_cm ibo_int_fast_cm ota
vic_int_fast_cm ci_int_fast_cm cs_int_fast_cm dc 0 ac 1
ecs_int_fast_cm cs_int_fast_cm 0 vol='v(ibc_int_fast_cm) + 100*(v(fc_int_fast_cm) - 0.9)'
ecm_int_fast_cm cm_int_fast_cm 0 vol='(v(op_int_fast_cm) + v(on_int_fast_cm))/2'
lfc_int_fast_cm cm_int_fast_cm fc_int_fast_cm 1G
cfc_int_fast_cm fc_int_fast_cm 0 1
lsp_int_fast_cm sp_int_fast_cm op_int_fast_cm 1G
lsn_int_fast_cm sn_int_fast_cm on_int_fast_cm 1G
lcc_int_fast_cm cc_int_fast_cm ibc_int_fast_cm 1G
xcmfb_int_fast_cm vdd 0 op_int_fast_cm on_int_fast_cm vcm cc_int_fast_cm ibc_int_fast_cm 0 hi hi 0 cmfb
xcap_int_fast_cm vdd 0 vcm vcm vrp vrn vcm sp_int_fast_cm sn_int_fast_cm op_int_fast_cm on_int_fast_cm 0 0 hi hi 0 0 0 0 0 0 hi hi 0 intcap

* fast dm: C3 alone with the SAR bottom plates
iota_hold_fast_dm vdd ibo_hold_fast_dm 250n
icm_hold_fast_dm vdd ibc_hold_fast_dm 100n
xota_hold_fast_dm vdd 0 sn_hold_fast_dm sp_hold_fast_dm yp_hold_fast_dm yn_hold_fast_dm cs_hold_fast_dm ibo_hold_fast_dm ota
vip_hold_fast_dm yp_hold_fast_dm op_hold_fast_dm dc 0 ac 0.5
vin_hold_fast_dm yn_hold_fast_dm on_hold_fast_dm dc 0 ac -0.5
ecs_hold_fast_dm cs_hold_fast_dm 0 vol='v(ibc_hold_fast_dm) + 100*(v(fc_hold_fast_dm) - 0.9)'
ecm_hold_fast_dm cm_hold_fast_dm 0 vol='(v(op_hold_fast_dm) + v(on_hold_fast_dm))/2'
lfc_hold_fast_dm cm_hold_fast_dm fc_hold_fast_dm 1G
cfc_hold_fast_dm fc_hold_fast_dm 0 1
lsp_hold_fast_dm sp_hold_fast_dm op_hold_fast_dm 1G
lsn_hold_fast_dm sn_hold_fast_dm on_hold_fast_dm 1G
lcc_hold_fast_dm cc_hold_fast_dm ibc_hold_fast_dm 1G
xcmfb_hold_fast_dm vdd 0 op_hold_fast_dm on_hold_fast_dm vcm cc_hold_fast_dm ibc_hold_fast_dm 0 hi hi 0 cmfb
xcap_hold_fast_dm vdd 0 vcm vcm vrp vrn vcm sp_hold_fast_dm sn_hold_fast_dm op_hold_fast_dm on_hold_fast_dm 0 0 hi hi 0 0 0 0 0 0 0 hi 0 intcap
csarp_hold_fast_dm op_hold_fast_dm vcm 0.72p
csarn_hold_fast_dm on_hold_fast_dm vcm 0.72p

* fast cm: C3 alone with the SAR bottom plates
iota_hold_fast_cm vdd ibo_hold_fast_cm 250n
icm_hold_fast_cm vdd ibc_hold_fast_cm 100n
xota_hold_fast_cm vdd 0 sn_hold_fast_cm sp_hold_fast_cm op_hold_fast_cm on_hold_fast_cm ci_hold_fast_cm ibo_hold_fast_cm ota
vic_hold_fast_cm ci_hold_fast_cm cs_hold_fast_cm dc 0 ac 1
ecs_hold_fast_cm cs_hold_fast_cm 0 vol='v(ibc_hold_fast_cm) + 100*(v(fc_hold_fast_cm) - 0.9)'
ecm_hold_fast_cm cm_hold_fast_cm 0 vol='(v(op_hold_fast_cm) + v(on_hold_fast_cm))/2'
lfc_hold_fast_cm cm_hold_fast_cm fc_hold_fast_cm 1G
cfc_hold_fast_cm fc_hold_fast_cm 0 1
lsp_hold_fast_cm sp_hold_fast_cm op_hold_fast_cm 1G
lsn_hold_fast_cm sn_hold_fast_cm on_hold_fast_cm 1G
lcc_hold_fast_cm cc_hold_fast_cm ibc_hold_fast_cm 1G
xcmfb_hold_fast_cm vdd 0 op_hold_fast_cm on_hold_fast_cm vcm cc_hold_fast_cm ibc_hold_fast_cm 0 hi hi 0 cmfb
xcap_hold_fast_cm vdd 0 vcm vcm vrp vrn vcm sp_hold_fast_cm sn_hold_fast_cm op_hold_fast_cm on_hold_fast_cm 0 0 hi hi 0 0 0 0 0 0 0 hi 0 intcap
csarp_hold_fast_cm op_hold_fast_cm vcm 0.72p
csarn_hold_fast_cm on_hold_fast_cm vcm 0.72p

* fast dm: C3 shorted
iota_rst_fast_dm vdd ibo_rst_fast_dm 250n
icm_rst_fast_dm vdd ibc_rst_fast_dm 100n
xota_rst_fast_dm vdd 0 sn_rst_fast_dm sp_rst_fast_dm yp_rst_fast_dm yn_rst_fast_dm cs_rst_fast_dm ibo_rst_fast_dm ota
vip_rst_fast_dm yp_rst_fast_dm op_rst_fast_dm dc 0 ac 0.5
vin_rst_fast_dm yn_rst_fast_dm on_rst_fast_dm dc 0 ac -0.5
ecs_rst_fast_dm cs_rst_fast_dm 0 vol='v(ibc_rst_fast_dm) + 100*(v(fc_rst_fast_dm) - 0.9)'
ecm_rst_fast_dm cm_rst_fast_dm 0 vol='(v(op_rst_fast_dm) + v(on_rst_fast_dm))/2'
lfc_rst_fast_dm cm_rst_fast_dm fc_rst_fast_dm 1G
cfc_rst_fast_dm fc_rst_fast_dm 0 1
lsp_rst_fast_dm sp_rst_fast_dm op_rst_fast_dm 1G
lsn_rst_fast_dm sn_rst_fast_dm on_rst_fast_dm 1G
lcc_rst_fast_dm cc_rst_fast_dm ibc_rst_fast_dm 1G
xcmfb_rst_fast_dm vdd 0 op_rst_fast_dm on_rst_fast_dm vcm cc_rst_fast_dm ibc_rst_fast_dm 0 hi hi 0 cmfb
xcap_rst_fast_dm vdd 0 vcm vcm vrp vrn vcm sp_rst_fast_dm sn_rst_fast_dm op_rst_fast_dm on_rst_fast_dm 0 0 hi hi hi 0 0 0 0 0 0 hi 0 intcap

* fast cm: C3 shorted
iota_rst_fast_cm vdd ibo_rst_fast_cm 250n
icm_rst_fast_cm vdd ibc_rst_fast_cm 100n
xota_rst_fast_cm vdd 0 sn_rst_fast_cm sp_rst_fast_cm op_rst_fast_cm on_rst_fast_cm ci_rst_fast_cm ibo_rst_fast_cm ota
vic_rst_fast_cm ci_rst_fast_cm cs_rst_fast_cm dc 0 ac 1
ecs_rst_fast_cm cs_rst_fast_cm 0 vol='v(ibc_rst_fast_cm) + 100*(v(fc_rst_fast_cm) - 0.9)'
ecm_rst_fast_cm cm_rst_fast_cm 0 vol='(v(op_rst_fast_cm) + v(on_rst_fast_cm))/2'
lfc_rst_fast_cm cm_rst_fast_cm fc_rst_fast_cm 1G
cfc_rst_fast_cm fc_rst_fast_cm 0 1
lsp_rst_fast_cm sp_rst_fast_cm op_rst_fast_cm 1G
lsn_rst_fast_cm sn_rst_fast_cm on_rst_fast_cm 1G
lcc_rst_fast_cm cc_rst_fast_cm ibc_rst_fast_cm 1G
xcmfb_rst_fast_cm vdd 0 op_rst_fast_cm on_rst_fast_cm vcm cc_rst_fast_cm ibc_rst_fast_cm 0 hi hi 0 cmfb
xcap_rst_fast_cm vdd 0 vcm vcm vrp vrn vcm sp_rst_fast_cm sn_rst_fast_cm op_rst_fast_cm on_rst_fast_cm 0 0 hi hi hi 0 0 0 0 0 0 hi 0 intcap

* slow dm: ref_en and d high in ph2: C5 on the summing node, C3 in feedback
iota_int_slow_dm vdd ibo_int_slow_dm 31.25n
icm_int_slow_dm vdd ibc_int_slow_dm 12.5n
xota_int_slow_dm vdd 0 sn_int_slow_dm sp_int_slow_dm yp_int_slow_dm yn_int_slow_dm cs_int_slow_dm ibo_int_slow_dm ota
vip_int_slow_dm yp_int_slow_dm op_int_slow_dm dc 0 ac 0.5
vin_int_slow_dm yn_int_slow_dm on_int_slow_dm dc 0 ac -0.5
ecs_int_slow_dm cs_int_slow_dm 0 vol='v(ibc_int_slow_dm) + 100*(v(fc_int_slow_dm) - 0.9)'
ecm_int_slow_dm cm_int_slow_dm 0 vol='(v(op_int_slow_dm) + v(on_int_slow_dm))/2'
lfc_int_slow_dm cm_int_slow_dm fc_int_slow_dm 1G
cfc_int_slow_dm fc_int_slow_dm 0 1
lsp_int_slow_dm sp_int_slow_dm op_int_slow_dm 1G
lsn_int_slow_dm sn_int_slow_dm on_int_slow_dm 1G
lcc_int_slow_dm cc_int_slow_dm ibc_int_slow_dm 1G
xcmfb_int_slow_dm vdd 0 op_int_slow_dm on_int_slow_dm vcm cc_int_slow_dm ibc_int_slow_dm 0 hi hi 0 cmfb
xcap_int_slow_dm vdd 0 vcm vcm vrp vrn vcm sp_int_slow_dm sn_int_slow_dm op_int_slow_dm on_int_slow_dm 0 0 hi hi 0 0 0 0 0 0 hi hi 0 intcap

* slow cm: ref_en and d high in ph2: C5 on the summing node, C3 in feedback
iota_int_slow_cm vdd ibo_int_slow_cm 31.25n
icm_int_slow_cm vdd ibc_int_slow_cm 12.5n
xota_int_slow_cm vdd 0 sn_int_slow_cm sp_int_slow_cm op_int_slow_cm on_int_slow_cm ci_int_slow_cm ibo_int_slow_cm ota
vic_int_slow_cm ci_int_slow_cm cs_int_slow_cm dc 0 ac 1
ecs_int_slow_cm cs_int_slow_cm 0 vol='v(ibc_int_slow_cm) + 100*(v(fc_int_slow_cm) - 0.9)'
ecm_int_slow_cm cm_int_slow_cm 0 vol='(v(op_int_slow_cm) + v(on_int_slow_cm))/2'
lfc_int_slow_cm cm_int_slow_cm fc_int_slow_cm 1G
cfc_int_slow_cm fc_int_slow_cm 0 1
lsp_int_slow_cm sp_int_slow_cm op_int_slow_cm 1G
lsn_int_slow_cm sn_int_slow_cm on_int_slow_cm 1G
lcc_int_slow_cm cc_int_slow_cm ibc_int_slow_cm 1G
xcmfb_int_slow_cm vdd 0 op_int_slow_cm on_int_slow_cm vcm cc_int_slow_cm ibc_int_slow_cm 0 hi hi 0 cmfb
xcap_int_slow_cm vdd 0 vcm vcm vrp vrn vcm sp_int_slow_cm sn_int_slow_cm op_int_slow_cm on_int_slow_cm 0 0 hi hi 0 0 0 0 0 0 hi hi 0 intcap

* slow dm: C3 alone with the SAR bottom plates
iota_hold_slow_dm vdd ibo_hold_slow_dm 31.25n
icm_hold_slow_dm vdd ibc_hold_slow_dm 12.5n
xota_hold_slow_dm vdd 0 sn_hold_slow_dm sp_hold_slow_dm yp_hold_slow_dm yn_hold_slow_dm cs_hold_slow_dm ibo_hold_slow_dm ota
vip_hold_slow_dm yp_hold_slow_dm op_hold_slow_dm dc 0 ac 0.5
vin_hold_slow_dm yn_hold_slow_dm on_hold_slow_dm dc 0 ac -0.5
ecs_hold_slow_dm cs_hold_slow_dm 0 vol='v(ibc_hold_slow_dm) + 100*(v(fc_hold_slow_dm) - 0.9)'
ecm_hold_slow_dm cm_hold_slow_dm 0 vol='(v(op_hold_slow_dm) + v(on_hold_slow_dm))/2'
lfc_hold_slow_dm cm_hold_slow_dm fc_hold_slow_dm 1G
cfc_hold_slow_dm fc_hold_slow_dm 0 1
lsp_hold_slow_dm sp_hold_slow_dm op_hold_slow_dm 1G
lsn_hold_slow_dm sn_hold_slow_dm on_hold_slow_dm 1G
lcc_hold_slow_dm cc_hold_slow_dm ibc_hold_slow_dm 1G
xcmfb_hold_slow_dm vdd 0 op_hold_slow_dm on_hold_slow_dm vcm cc_hold_slow_dm ibc_hold_slow_dm 0 hi hi 0 cmfb
xcap_hold_slow_dm vdd 0 vcm vcm vrp vrn vcm sp_hold_slow_dm sn_hold_slow_dm op_hold_slow_dm on_hold_slow_dm 0 0 hi hi 0 0 0 0 0 0 0 hi 0 intcap
csarp_hold_slow_dm op_hold_slow_dm vcm 0.72p
csarn_hold_slow_dm on_hold_slow_dm vcm 0.72p

* slow cm: C3 alone with the SAR bottom plates
iota_hold_slow_cm vdd ibo_hold_slow_cm 31.25n
icm_hold_slow_cm vdd ibc_hold_slow_cm 12.5n
xota_hold_slow_cm vdd 0 sn_hold_slow_cm sp_hold_slow_cm op_hold_slow_cm on_hold_slow_cm ci_hold_slow_cm ibo_hold_slow_cm ota
vic_hold_slow_cm ci_hold_slow_cm cs_hold_slow_cm dc 0 ac 1
ecs_hold_slow_cm cs_hold_slow_cm 0 vol='v(ibc_hold_slow_cm) + 100*(v(fc_hold_slow_cm) - 0.9)'
ecm_hold_slow_cm cm_hold_slow_cm 0 vol='(v(op_hold_slow_cm) + v(on_hold_slow_cm))/2'
lfc_hold_slow_cm cm_hold_slow_cm fc_hold_slow_cm 1G
cfc_hold_slow_cm fc_hold_slow_cm 0 1
lsp_hold_slow_cm sp_hold_slow_cm op_hold_slow_cm 1G
lsn_hold_slow_cm sn_hold_slow_cm on_hold_slow_cm 1G
lcc_hold_slow_cm cc_hold_slow_cm ibc_hold_slow_cm 1G
xcmfb_hold_slow_cm vdd 0 op_hold_slow_cm on_hold_slow_cm vcm cc_hold_slow_cm ibc_hold_slow_cm 0 hi hi 0 cmfb
xcap_hold_slow_cm vdd 0 vcm vcm vrp vrn vcm sp_hold_slow_cm sn_hold_slow_cm op_hold_slow_cm on_hold_slow_cm 0 0 hi hi 0 0 0 0 0 0 0 hi 0 intcap
csarp_hold_slow_cm op_hold_slow_cm vcm 0.72p
csarn_hold_slow_cm on_hold_slow_cm vcm 0.72p

* slow dm: C3 shorted
iota_rst_slow_dm vdd ibo_rst_slow_dm 31.25n
icm_rst_slow_dm vdd ibc_rst_slow_dm 12.5n
xota_rst_slow_dm vdd 0 sn_rst_slow_dm sp_rst_slow_dm yp_rst_slow_dm yn_rst_slow_dm cs_rst_slow_dm ibo_rst_slow_dm ota
vip_rst_slow_dm yp_rst_slow_dm op_rst_slow_dm dc 0 ac 0.5
vin_rst_slow_dm yn_rst_slow_dm on_rst_slow_dm dc 0 ac -0.5
ecs_rst_slow_dm cs_rst_slow_dm 0 vol='v(ibc_rst_slow_dm) + 100*(v(fc_rst_slow_dm) - 0.9)'
ecm_rst_slow_dm cm_rst_slow_dm 0 vol='(v(op_rst_slow_dm) + v(on_rst_slow_dm))/2'
lfc_rst_slow_dm cm_rst_slow_dm fc_rst_slow_dm 1G
cfc_rst_slow_dm fc_rst_slow_dm 0 1
lsp_rst_slow_dm sp_rst_slow_dm op_rst_slow_dm 1G
lsn_rst_slow_dm sn_rst_slow_dm on_rst_slow_dm 1G
lcc_rst_slow_dm cc_rst_slow_dm ibc_rst_slow_dm 1G
xcmfb_rst_slow_dm vdd 0 op_rst_slow_dm on_rst_slow_dm vcm cc_rst_slow_dm ibc_rst_slow_dm 0 hi hi 0 cmfb
xcap_rst_slow_dm vdd 0 vcm vcm vrp vrn vcm sp_rst_slow_dm sn_rst_slow_dm op_rst_slow_dm on_rst_slow_dm 0 0 hi hi hi 0 0 0 0 0 0 hi 0 intcap

* slow cm: C3 shorted
iota_rst_slow_cm vdd ibo_rst_slow_cm 31.25n
icm_rst_slow_cm vdd ibc_rst_slow_cm 12.5n
xota_rst_slow_cm vdd 0 sn_rst_slow_cm sp_rst_slow_cm op_rst_slow_cm on_rst_slow_cm ci_rst_slow_cm ibo_rst_slow_cm ota
vic_rst_slow_cm ci_rst_slow_cm cs_rst_slow_cm dc 0 ac 1
ecs_rst_slow_cm cs_rst_slow_cm 0 vol='v(ibc_rst_slow_cm) + 100*(v(fc_rst_slow_cm) - 0.9)'
ecm_rst_slow_cm cm_rst_slow_cm 0 vol='(v(op_rst_slow_cm) + v(on_rst_slow_cm))/2'
lfc_rst_slow_cm cm_rst_slow_cm fc_rst_slow_cm 1G
cfc_rst_slow_cm fc_rst_slow_cm 0 1
lsp_rst_slow_cm sp_rst_slow_cm op_rst_slow_cm 1G
lsn_rst_slow_cm sn_rst_slow_cm on_rst_slow_cm 1G
lcc_rst_slow_cm cc_rst_slow_cm ibc_rst_slow_cm 1G
xcmfb_rst_slow_cm vdd 0 op_rst_slow_cm on_rst_slow_cm vcm cc_rst_slow_cm ibc_rst_slow_cm 0 hi hi 0 cmfb
xcap_rst_slow_cm vdd 0 vcm vcm vrp vrn vcm sp_rst_slow_cm sn_rst_slow_cm op_rst_slow_cm on_rst_slow_cm 0 0 hi hi hi 0 0 0 0 0 0 hi 0 intcap

.control
set num_threads=1

* loop gains
ac dec 40 1 1g
let t_int_fast_dm = -(v(yp_int_fast_dm) - v(yn_int_fast_dm))/(v(op_int_fast_dm) - v(on_int_fast_dm))
let t_int_fast_cm = -v(cc_int_fast_cm)/v(ci_int_fast_cm)
let t_hold_fast_dm = -(v(yp_hold_fast_dm) - v(yn_hold_fast_dm))/(v(op_hold_fast_dm) - v(on_hold_fast_dm))
let t_hold_fast_cm = -v(cc_hold_fast_cm)/v(ci_hold_fast_cm)
let t_rst_fast_dm = -(v(yp_rst_fast_dm) - v(yn_rst_fast_dm))/(v(op_rst_fast_dm) - v(on_rst_fast_dm))
let t_rst_fast_cm = -v(cc_rst_fast_cm)/v(ci_rst_fast_cm)
let t_int_slow_dm = -(v(yp_int_slow_dm) - v(yn_int_slow_dm))/(v(op_int_slow_dm) - v(on_int_slow_dm))
let t_int_slow_cm = -v(cc_int_slow_cm)/v(ci_int_slow_cm)
let t_hold_slow_dm = -(v(yp_hold_slow_dm) - v(yn_hold_slow_dm))/(v(op_hold_slow_dm) - v(on_hold_slow_dm))
let t_hold_slow_cm = -v(cc_hold_slow_cm)/v(ci_hold_slow_cm)
let t_rst_slow_dm = -(v(yp_rst_slow_dm) - v(yn_rst_slow_dm))/(v(op_rst_slow_dm) - v(on_rst_slow_dm))
let t_rst_slow_cm = -v(cc_rst_slow_cm)/v(ci_rst_slow_cm)

* gain, crossover and margin of each network
let gain_fast_db = 1e9
let gain_slow_db = 1e9
let pm_fast_deg = 1e9
let pm_slow_deg = 1e9
let cm_pm_fast_deg = 1e9
let cm_pm_slow_deg = 1e9
let m_int_fast_dm = db(t_int_fast_dm)
let p_int_fast_dm = 180/pi*cph(t_int_fast_dm)
meas ac f0_int_fast_dm when m_int_fast_dm=0 fall=1
meas ac ph_int_fast_dm find p_int_fast_dm when m_int_fast_dm=0 fall=1
let pm_int_fast_dm = 180 + ph_int_fast_dm
if pm_int_fast_dm > 180
  let pm_int_fast_dm = pm_int_fast_dm - 360
end
let g0_int_fast_dm = m_int_fast_dm[0]
let a_int_fast_dm = db((v(yp_int_fast_dm) - v(yn_int_fast_dm))/(v(sn_int_fast_dm) - v(sp_int_fast_dm)))
let g0_int_fast_dm = a_int_fast_dm[0]
echo "int_fast_dm: gain $&g0_int_fast_dm dB, crossover $&f0_int_fast_dm Hz, margin $&pm_int_fast_dm deg"
if g0_int_fast_dm < gain_fast_db
  let gain_fast_db = g0_int_fast_dm
end
if pm_int_fast_dm < pm_fast_deg
  let pm_fast_deg = pm_int_fast_dm
end
let m_int_fast_cm = db(t_int_fast_cm)
let p_int_fast_cm = 180/pi*cph(t_int_fast_cm)
meas ac f0_int_fast_cm when m_int_fast_cm=0 fall=1
meas ac ph_int_fast_cm find p_int_fast_cm when m_int_fast_cm=0 fall=1
let pm_int_fast_cm = 180 + ph_int_fast_cm
if pm_int_fast_cm > 180
  let pm_int_fast_cm = pm_int_fast_cm - 360
end
let g0_int_fast_cm = m_int_fast_cm[0]
echo "int_fast_cm: gain $&g0_int_fast_cm dB, crossover $&f0_int_fast_cm Hz, margin $&pm_int_fast_cm deg"
if pm_int_fast_cm < cm_pm_fast_deg
  let cm_pm_fast_deg = pm_int_fast_cm
end
let m_hold_fast_dm = db(t_hold_fast_dm)
let p_hold_fast_dm = 180/pi*cph(t_hold_fast_dm)
meas ac f0_hold_fast_dm when m_hold_fast_dm=0 fall=1
meas ac ph_hold_fast_dm find p_hold_fast_dm when m_hold_fast_dm=0 fall=1
let pm_hold_fast_dm = 180 + ph_hold_fast_dm
if pm_hold_fast_dm > 180
  let pm_hold_fast_dm = pm_hold_fast_dm - 360
end
let g0_hold_fast_dm = m_hold_fast_dm[0]
let a_hold_fast_dm = db((v(yp_hold_fast_dm) - v(yn_hold_fast_dm))/(v(sn_hold_fast_dm) - v(sp_hold_fast_dm)))
let g0_hold_fast_dm = a_hold_fast_dm[0]
echo "hold_fast_dm: gain $&g0_hold_fast_dm dB, crossover $&f0_hold_fast_dm Hz, margin $&pm_hold_fast_dm deg"
if g0_hold_fast_dm < gain_fast_db
  let gain_fast_db = g0_hold_fast_dm
end
if pm_hold_fast_dm < pm_fast_deg
  let pm_fast_deg = pm_hold_fast_dm
end
let m_hold_fast_cm = db(t_hold_fast_cm)
let p_hold_fast_cm = 180/pi*cph(t_hold_fast_cm)
meas ac f0_hold_fast_cm when m_hold_fast_cm=0 fall=1
meas ac ph_hold_fast_cm find p_hold_fast_cm when m_hold_fast_cm=0 fall=1
let pm_hold_fast_cm = 180 + ph_hold_fast_cm
if pm_hold_fast_cm > 180
  let pm_hold_fast_cm = pm_hold_fast_cm - 360
end
let g0_hold_fast_cm = m_hold_fast_cm[0]
echo "hold_fast_cm: gain $&g0_hold_fast_cm dB, crossover $&f0_hold_fast_cm Hz, margin $&pm_hold_fast_cm deg"
if pm_hold_fast_cm < cm_pm_fast_deg
  let cm_pm_fast_deg = pm_hold_fast_cm
end
let m_rst_fast_dm = db(t_rst_fast_dm)
let p_rst_fast_dm = 180/pi*cph(t_rst_fast_dm)
meas ac f0_rst_fast_dm when m_rst_fast_dm=0 fall=1
meas ac ph_rst_fast_dm find p_rst_fast_dm when m_rst_fast_dm=0 fall=1
let pm_rst_fast_dm = 180 + ph_rst_fast_dm
if pm_rst_fast_dm > 180
  let pm_rst_fast_dm = pm_rst_fast_dm - 360
end
let g0_rst_fast_dm = m_rst_fast_dm[0]
let a_rst_fast_dm = db((v(yp_rst_fast_dm) - v(yn_rst_fast_dm))/(v(sn_rst_fast_dm) - v(sp_rst_fast_dm)))
let g0_rst_fast_dm = a_rst_fast_dm[0]
echo "rst_fast_dm: gain $&g0_rst_fast_dm dB, crossover $&f0_rst_fast_dm Hz, margin $&pm_rst_fast_dm deg"
if g0_rst_fast_dm < gain_fast_db
  let gain_fast_db = g0_rst_fast_dm
end
if pm_rst_fast_dm < pm_fast_deg
  let pm_fast_deg = pm_rst_fast_dm
end
let m_rst_fast_cm = db(t_rst_fast_cm)
let p_rst_fast_cm = 180/pi*cph(t_rst_fast_cm)
meas ac f0_rst_fast_cm when m_rst_fast_cm=0 fall=1
meas ac ph_rst_fast_cm find p_rst_fast_cm when m_rst_fast_cm=0 fall=1
let pm_rst_fast_cm = 180 + ph_rst_fast_cm
if pm_rst_fast_cm > 180
  let pm_rst_fast_cm = pm_rst_fast_cm - 360
end
let g0_rst_fast_cm = m_rst_fast_cm[0]
echo "rst_fast_cm: gain $&g0_rst_fast_cm dB, crossover $&f0_rst_fast_cm Hz, margin $&pm_rst_fast_cm deg"
if pm_rst_fast_cm < cm_pm_fast_deg
  let cm_pm_fast_deg = pm_rst_fast_cm
end
let m_int_slow_dm = db(t_int_slow_dm)
let p_int_slow_dm = 180/pi*cph(t_int_slow_dm)
meas ac f0_int_slow_dm when m_int_slow_dm=0 fall=1
meas ac ph_int_slow_dm find p_int_slow_dm when m_int_slow_dm=0 fall=1
let pm_int_slow_dm = 180 + ph_int_slow_dm
if pm_int_slow_dm > 180
  let pm_int_slow_dm = pm_int_slow_dm - 360
end
let g0_int_slow_dm = m_int_slow_dm[0]
let a_int_slow_dm = db((v(yp_int_slow_dm) - v(yn_int_slow_dm))/(v(sn_int_slow_dm) - v(sp_int_slow_dm)))
let g0_int_slow_dm = a_int_slow_dm[0]
echo "int_slow_dm: gain $&g0_int_slow_dm dB, crossover $&f0_int_slow_dm Hz, margin $&pm_int_slow_dm deg"
if g0_int_slow_dm < gain_slow_db
  let gain_slow_db = g0_int_slow_dm
end
if pm_int_slow_dm < pm_slow_deg
  let pm_slow_deg = pm_int_slow_dm
end
let m_int_slow_cm = db(t_int_slow_cm)
let p_int_slow_cm = 180/pi*cph(t_int_slow_cm)
meas ac f0_int_slow_cm when m_int_slow_cm=0 fall=1
meas ac ph_int_slow_cm find p_int_slow_cm when m_int_slow_cm=0 fall=1
let pm_int_slow_cm = 180 + ph_int_slow_cm
if pm_int_slow_cm > 180
  let pm_int_slow_cm = pm_int_slow_cm - 360
end
let g0_int_slow_cm = m_int_slow_cm[0]
echo "int_slow_cm: gain $&g0_int_slow_cm dB, crossover $&f0_int_slow_cm Hz, margin $&pm_int_slow_cm deg"
if pm_int_slow_cm < cm_pm_slow_deg
  let cm_pm_slow_deg = pm_int_slow_cm
end
let m_hold_slow_dm = db(t_hold_slow_dm)
let p_hold_slow_dm = 180/pi*cph(t_hold_slow_dm)
meas ac f0_hold_slow_dm when m_hold_slow_dm=0 fall=1
meas ac ph_hold_slow_dm find p_hold_slow_dm when m_hold_slow_dm=0 fall=1
let pm_hold_slow_dm = 180 + ph_hold_slow_dm
if pm_hold_slow_dm > 180
  let pm_hold_slow_dm = pm_hold_slow_dm - 360
end
let g0_hold_slow_dm = m_hold_slow_dm[0]
let a_hold_slow_dm = db((v(yp_hold_slow_dm) - v(yn_hold_slow_dm))/(v(sn_hold_slow_dm) - v(sp_hold_slow_dm)))
let g0_hold_slow_dm = a_hold_slow_dm[0]
echo "hold_slow_dm: gain $&g0_hold_slow_dm dB, crossover $&f0_hold_slow_dm Hz, margin $&pm_hold_slow_dm deg"
if g0_hold_slow_dm < gain_slow_db
  let gain_slow_db = g0_hold_slow_dm
end
if pm_hold_slow_dm < pm_slow_deg
  let pm_slow_deg = pm_hold_slow_dm
end
let m_hold_slow_cm = db(t_hold_slow_cm)
let p_hold_slow_cm = 180/pi*cph(t_hold_slow_cm)
meas ac f0_hold_slow_cm when m_hold_slow_cm=0 fall=1
meas ac ph_hold_slow_cm find p_hold_slow_cm when m_hold_slow_cm=0 fall=1
let pm_hold_slow_cm = 180 + ph_hold_slow_cm
if pm_hold_slow_cm > 180
  let pm_hold_slow_cm = pm_hold_slow_cm - 360
end
let g0_hold_slow_cm = m_hold_slow_cm[0]
echo "hold_slow_cm: gain $&g0_hold_slow_cm dB, crossover $&f0_hold_slow_cm Hz, margin $&pm_hold_slow_cm deg"
if pm_hold_slow_cm < cm_pm_slow_deg
  let cm_pm_slow_deg = pm_hold_slow_cm
end
let m_rst_slow_dm = db(t_rst_slow_dm)
let p_rst_slow_dm = 180/pi*cph(t_rst_slow_dm)
meas ac f0_rst_slow_dm when m_rst_slow_dm=0 fall=1
meas ac ph_rst_slow_dm find p_rst_slow_dm when m_rst_slow_dm=0 fall=1
let pm_rst_slow_dm = 180 + ph_rst_slow_dm
if pm_rst_slow_dm > 180
  let pm_rst_slow_dm = pm_rst_slow_dm - 360
end
let g0_rst_slow_dm = m_rst_slow_dm[0]
let a_rst_slow_dm = db((v(yp_rst_slow_dm) - v(yn_rst_slow_dm))/(v(sn_rst_slow_dm) - v(sp_rst_slow_dm)))
let g0_rst_slow_dm = a_rst_slow_dm[0]
echo "rst_slow_dm: gain $&g0_rst_slow_dm dB, crossover $&f0_rst_slow_dm Hz, margin $&pm_rst_slow_dm deg"
if g0_rst_slow_dm < gain_slow_db
  let gain_slow_db = g0_rst_slow_dm
end
if pm_rst_slow_dm < pm_slow_deg
  let pm_slow_deg = pm_rst_slow_dm
end
let m_rst_slow_cm = db(t_rst_slow_cm)
let p_rst_slow_cm = 180/pi*cph(t_rst_slow_cm)
meas ac f0_rst_slow_cm when m_rst_slow_cm=0 fall=1
meas ac ph_rst_slow_cm find p_rst_slow_cm when m_rst_slow_cm=0 fall=1
let pm_rst_slow_cm = 180 + ph_rst_slow_cm
if pm_rst_slow_cm > 180
  let pm_rst_slow_cm = pm_rst_slow_cm - 360
end
let g0_rst_slow_cm = m_rst_slow_cm[0]
echo "rst_slow_cm: gain $&g0_rst_slow_cm dB, crossover $&f0_rst_slow_cm Hz, margin $&pm_rst_slow_cm deg"
if pm_rst_slow_cm < cm_pm_slow_deg
  let cm_pm_slow_deg = pm_rst_slow_cm
end

* report
print gain_fast_db
print gain_slow_db
print pm_fast_deg
print pm_slow_deg
print cm_pm_fast_deg
print cm_pm_slow_deg
.endc
.end
