* ROWAN-RAIL analog top: leaf cells, kit logic drivers and the sense inverter

.subckt rowan_rail vin vss vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en
xopen vin vss vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en fb fb gate gate
+ rowan_rail_open
.ends rowan_rail

* The loop is opened between the divider tap (fbdiv) and the OTA input (fb) only in the stability and trim benches.
* The accelerator's pin (acc) joins the pass gate (gate) in rowan_rail, and benches that read its current join them
* through their own meter.
.subckt rowan_rail_open vin vss vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en fbdiv fb
+ gate acc

* LOGIC DRIVERS
* Every control reaches the analog cells through a kit cell on VIN, true and complement.
xbt5 trim5 vss vss vin vin t5 sky130_fd_sc_hd__buf_1
xbt4 trim4 vss vss vin vin t4 sky130_fd_sc_hd__buf_1
xbt3 trim3 vss vss vin vin t3 sky130_fd_sc_hd__buf_1
xbt2 trim2 vss vss vin vin t2 sky130_fd_sc_hd__buf_1
xbt1 trim1 vss vss vin vin t1 sky130_fd_sc_hd__buf_1
xbt0 trim0 vss vss vin vin t0 sky130_fd_sc_hd__buf_1
xit5 trim5 vss vss vin vin tb5 sky130_fd_sc_hd__inv_1
xit4 trim4 vss vss vin vin tb4 sky130_fd_sc_hd__inv_1
xit3 trim3 vss vss vin vin tb3 sky130_fd_sc_hd__inv_1
xit2 trim2 vss vss vin vin tb2 sky130_fd_sc_hd__inv_1
xit1 trim1 vss vss vin vin tb1 sky130_fd_sc_hd__inv_1
xit0 trim0 vss vss vin vin tb0 sky130_fd_sc_hd__inv_1

xbcal cal vss vss vin vin cal_on sky130_fd_sc_hd__buf_1
xical cal vss vss vin vin cal_off sky130_fd_sc_hd__inv_1
xbrel ss_rel vss vss vin vin rel sky130_fd_sc_hd__buf_1
xirel ss_rel vss vss vin vin relb sky130_fd_sc_hd__inv_1
xbbyp ss_byp vss vss vin vin byp sky130_fd_sc_hd__buf_1
xibyp ss_byp vss vss vin vin bypb sky130_fd_sc_hd__inv_1
xbsen sense_en vss vss vin vin sen sky130_fd_sc_hd__buf_1
xisen sense_en vss vss vin vin senb sky130_fd_sc_hd__inv_1

* ANALOG CELLS
xbias vin vss vbp vbn rr_bias
xsoft vref vrefh ref vss rel relb byp bypb vin vbp rr_softstart
xcore vin vss vbp vbn ref fb vrefh cal_on cal_off byp bypb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ota ota_core acc
+ rr_core
xrep vin vss vbp vbn ota_core sen senb sense rr_replica
xbuf vin vss vbp ota gate cal_off isense bypb rr_buffer
xpass vin gate vout isense vss rr_pass
xdiv vout fbdiv vss rr_divider

* SENSE INVERTER
xsense sense vss vss vin vin cmp sky130_fd_sc_hd__inv_1

* ESTIMATED WIRE LOAD
* Routing between the blocks of a 150 um by 300 um macro, 0.1 fF/um on met1 and met2; the pass gate runs the
* length of the array. Wiring inside rr_core comes from its extraction, so the trim lines carry none here.
cw_vbp vbp vss 30f
cw_vbn vbn vss 30f
cw_ref ref vss 20f
cw_vrefh vrefh vss 20f
cw_fb fb vss 10f
cw_fbdiv fbdiv vss 10f
cw_ota ota vss 20f
cw_ota_core ota_core vss 10f
cw_gate gate vss 150f
cw_isense isense vss 20f
cw_sense sense vss 10f
cw_vout vout vss 100f
cw_calb cal_off vss 40f
cw_rel rel vss 10f
cw_relb relb vss 10f
cw_byp byp vss 10f
cw_bypb bypb vss 10f
cw_sen sen vss 30f
cw_senb senb vss 30f
.ends rowan_rail_open
