ROWAN-RAIL raw offset at mid code and, with search=1, the trim search, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/rowan_rail.spice
.param vdd=1.8 search=0

* SUPPLY AND REFERENCE
vvin vin_src 0 {vdd}
rvin vin_src vin 50m
vvref vref_src 0 0.6
rvref vref_src vref 100

* LOGIC
vt5 t5s 0 {vdd}
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
vcal cals 0 0
vrel rels 0 {vdd}
vbyp byps 0 {vdd}
rt5 t5s trim5 1k
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k
rcal cals cal 1k
rsen cals sense_en 1k
rrel rels ss_rel 1k
rbyp byps ss_byp 1k
* search flag read back in .control
vsearch search_par 0 {search}
rsearch search_par 0 1meg

* The regulator is the first instance, so a sample draws the same devices as the trim bench's sample of that seed.
xdut vin 0 vout vref cmp trim5 trim4 trim3 trim2 trim1 trim0 cal ss_rel ss_byp sense_en rowan_rail

* LOAD
rload vout 0 1.2k
cout vout 0 1u

.control
set num_threads=1
save v(vout) v(cmp)
let vd = @vvin[dc]
set vd = "$&vd"
let search = @vsearch[dc]
set search = "$&search"

* DRAW FINGERPRINT
* Threshold shift of the follower, drawn after every device of the core, which the co-simulated deck of the same
* seed must repeat.
op
let follower_delvto = @m.xdut.xopen.xbuf.xmfollow.msky130_fd_pr__pfet_01v8[delvto]
echo "follower_delvto_v = $&follower_delvto"
let raw = 1000*(v(vout) - 1.2)
echo "raw_mv = $&raw"

if $search > 0.5
  source $ROOT/tb/sar_search.ctl
  op
  let trimmed = 1000*(v(vout) - 1.2)
  echo "code = $code"
  echo "trimmed_mv = $&trimmed"
end
.endc
.end
