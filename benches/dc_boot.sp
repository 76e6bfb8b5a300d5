Hokan-Monitor dc, boot mode: eight DC inputs with boot high from reset on, and the switch devices' stress
.include benches/boot_high.spice
.include benches/dc_inputs.spice

* EMPTY BOOTSTRAP CAPACITORS
* Without this the operating point would start both capacitors charged to avdd.
.ic v(xadc.xanalog.xswitchp.boost)=0 v(xadc.xanalog.xswitchp.bottom)=0 v(xadc.xanalog.xswitchp.gate)=0 v(xadc.xanalog.xswitchp.charge)=0 v(xadc.xanalog.xswitchn.boost)=0 v(xadc.xanalog.xswitchn.bottom)=0 v(xadc.xanalog.xswitchn.gate)=0 v(xadc.xanalog.xswitchn.charge)=0

* STRESS RECORD
* Every labelled net of both switches, named side_net for measure.stress; avss is the deck's ground.
.save v(vinp) v(xadc.xanalog.topp) v(xadc.xanalog.trk) v(xadc.xanalog.trk_b) v(xadc.sample_boot) v(avdd)
+ v(xadc.xanalog.xswitchp.gate) v(xadc.xanalog.xswitchp.boost) v(xadc.xanalog.xswitchp.bottom) v(xadc.xanalog.xswitchp.charge) v(xadc.xanalog.xswitchp.pgate) v(xadc.xanalog.xswitchp.clamp)
+ v(xadc.xanalog.xswitchp.boot_b) v(vinn) v(xadc.xanalog.topn) v(xadc.xanalog.xswitchn.gate) v(xadc.xanalog.xswitchn.boost) v(xadc.xanalog.xswitchn.bottom)
+ v(xadc.xanalog.xswitchn.charge) v(xadc.xanalog.xswitchn.pgate) v(xadc.xanalog.xswitchn.clamp) v(xadc.xanalog.xswitchn.boot_b)
.control
let p_vin = v(vinp)
let p_top = v(xadc.xanalog.topp)
let p_trk = v(xadc.xanalog.trk)
let p_trk_b = v(xadc.xanalog.trk_b)
let p_boot = v(xadc.sample_boot)
let p_avdd = v(avdd)
let p_avss = 0 * time
let p_gate = v(xadc.xanalog.xswitchp.gate)
let p_boost = v(xadc.xanalog.xswitchp.boost)
let p_bottom = v(xadc.xanalog.xswitchp.bottom)
let p_charge = v(xadc.xanalog.xswitchp.charge)
let p_pgate = v(xadc.xanalog.xswitchp.pgate)
let p_clamp = v(xadc.xanalog.xswitchp.clamp)
let p_boot_b = v(xadc.xanalog.xswitchp.boot_b)
let n_vin = v(vinn)
let n_top = v(xadc.xanalog.topn)
let n_trk = v(xadc.xanalog.trk)
let n_trk_b = v(xadc.xanalog.trk_b)
let n_boot = v(xadc.sample_boot)
let n_avdd = v(avdd)
let n_avss = 0 * time
let n_gate = v(xadc.xanalog.xswitchn.gate)
let n_boost = v(xadc.xanalog.xswitchn.boost)
let n_bottom = v(xadc.xanalog.xswitchn.bottom)
let n_charge = v(xadc.xanalog.xswitchn.charge)
let n_pgate = v(xadc.xanalog.xswitchn.pgate)
let n_clamp = v(xadc.xanalog.xswitchn.clamp)
let n_boot_b = v(xadc.xanalog.xswitchn.boot_b)
wrdata stress.txt p_vin p_top p_trk p_trk_b p_boot p_avdd p_avss p_gate p_boost p_bottom p_charge p_pgate p_clamp p_boot_b n_vin n_top n_trk n_trk_b n_boot n_avdd n_avss n_gate n_boost n_bottom n_charge n_pgate n_clamp n_boot_b
.endc
.end
