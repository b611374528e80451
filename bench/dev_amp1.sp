dev_amp1 amplifier transient scratch
.include ../circuit/column_bias.sp
.include ../circuit/column_amp.sp
.include ../circuit/column_sink.sp

vdd     vdd     0   {vdd}
vhv     vdd_hv  0   {vdd_pixel}
iref    vdd     iref 1u
rref    vdd     iref 10meg
xbias   iref nbias ncasc pbias pcasc sbias scasc vdd 0 column_bias
vsk     sk 0 1.2
xsink   sk sbias scasc 0 column_sink

vrs     vref_s  0   0.35
rref2   vref_s  vref 1k
cref    vref    0   10p

vctl    ctl     0   pwl(0 0 2u 0 2.002u 1.2)
xinv    rst_a ctl vdd 0 sg13g2_inv_1

vcol    col_s   0   pwl(0 1.5 4u 1.5 4.02u 1.46 14u 1.46 14.02u 1.436)
rcol    col_s   col 5k
xccol   col 0 cap_cmim w=25.8u l=25.8u

xamp    col out vref rst_a nbias ncasc pbias pcasc vdd vdd_hv 0 column_amp
xsw     out vdd_hv hold 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xchold  hold 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save v(vdd) v(out) v(xamp.in) v(xamp.x) v(xamp.y) v(xamp.fb) v(xamp.g1) v(xamp.g3) v(nbias) v(ncasc) v(pcasc) v(pbias) v(xamp.pload) v(sbias) v(scasc) i(vdd) i(vsk) v(xsink.tail) v(iref)
save @n.xamp.xml1.nsg13_lv_pmos[vdss] @n.xamp.xmpc.nsg13_lv_pmos[vdss] @n.xamp.xmin.nsg13_lv_nmos[gm] @n.xamp.xmin.nsg13_lv_nmos[ids] @n.xamp.xmnc.nsg13_hv_nmos[vdss] @n.xamp.xmin.nsg13_lv_nmos[vdss]
tran 2n 24u
meas tran out_rst find v(out) at=1.9u
meas tran out_pre find v(out) at=3.9u
meas tran out_25 find v(out) at=6.5u
meas tran out_10 find v(out) at=14u
meas tran out_fs find v(out) at=24u
meas tran x_pre find v(xamp.x) at=3.9u
meas tran y_pre find v(xamp.y) at=3.9u
meas tran y_fs find v(xamp.y) at=24u
meas tran vdd_v find v(vdd) at=24u
meas tran vdsat_load find @n.xamp.xml1.nsg13_lv_pmos[vdss] at=24u
meas tran vdsat_pc find @n.xamp.xmpc.nsg13_lv_pmos[vdss] at=24u
meas tran vdsat_in find @n.xamp.xmin.nsg13_lv_nmos[vdss] at=3.9u
meas tran vdsat_nc find @n.xamp.xmnc.nsg13_hv_nmos[vdss] at=3.9u
meas tran gm_in find @n.xamp.xmin.nsg13_lv_nmos[gm] at=3.9u
meas tran id_in find @n.xamp.xmin.nsg13_lv_nmos[ids] at=3.9u
meas tran iref find v(iref) at=3.9u
meas tran pload find v(xamp.pload) at=3.9u
meas tran ncasc find v(ncasc) at=3.9u
meas tran pcasc find v(pcasc) at=3.9u
meas tran pbias find v(pbias) at=3.9u
meas tran sbias find v(sbias) at=3.9u
meas tran scasc find v(scasc) at=3.9u
meas tran tail find v(xsink.tail) at=3.9u
meas tran t_g1 when v(xamp.g1)=1.5 fall=1
meas tran t_g3 when v(xamp.g3)=1.5 rise=1
meas tran isink avg i(vsk) from=3u to=3.9u
meas tran idd avg i(vdd) from=3u to=3.9u
let gap_ns = (t_g3 - t_g1)*1e9
print gap_ns
let gain = (out_10 - out_pre)/0.04
print gain
let gain_fs = (out_fs - out_pre)/0.064
print gain_fs
let err_mv = abs(out_25 - out_10)*1000
print err_mv
let vds_load = vdd_v - y_fs
let vds_pc = y_fs - out_fs
print vds_load vds_pc
.endc
.end
