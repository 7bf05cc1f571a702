* vth_sweep.sp  sg13_lv threshold and off-current against length
* ---------------------------------------------------------------------------
* vth_sweep.sp            sg13_lv threshold and off-current against length
* ---------------------------------------------------------------------------
* Threshold is the gate voltage at a drain current of 100 nA x W/L with
* |VDS| = VDD. vthb is the NMOS threshold with 0.3 V from source to bulk,
* as N6 and N7 see it while they pull A and B up. Off-current is that of
* one device of W = 0.3 um at VGS = 0 and |VDS| = VDD. The gate sweep starts
* below 0 V because long NMOS at fast_hot conducts 100 nA x W/L at VGS = 0.

.param l_dev = 0.13u
.param w_dev = 0.3u

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
vsup  sup 0 {vdd}
vgate gn  0 0
vsrc  sb  0 0.3
egb   gb  0 gn  0 1
egp   gp  sup gn 0 -1
vdn   sup dn  0
vdb   sup db  0
vdp   dp  0   0
egb2  gbs gb sb 0 1

* ---------------------------------------------------------------------------
* Devices under test
* ---------------------------------------------------------------------------
xn  dn gn  0  0   sg13_lv_nmos w={w_dev} l={l_dev} as={w_dev*0.3u} ad={w_dev*0.3u} ps={2*(w_dev+0.3u)} pd={2*(w_dev+0.3u)}
xnb db gbs sb 0   sg13_lv_nmos w={w_dev} l={l_dev} as={w_dev*0.3u} ad={w_dev*0.3u} ps={2*(w_dev+0.3u)} pd={2*(w_dev+0.3u)}
xp  dp gp  sup sup sg13_lv_pmos w={w_dev} l={l_dev} as={w_dev*0.3u} ad={w_dev*0.3u} ps={2*(w_dev+0.3u)} pd={2*(w_dev+0.3u)}

.control
set lengths = ( 0.13 0.18 0.25 0.35 0.5 0.75 1 2 5 10 )
foreach len $lengths
  alterparam l_dev = {$len}u
  reset
  dc vgate -0.4 1.32 1m
  let icrit = 100n*0.3/$len
  let in = i(vdn)
  let ib = i(vdb)
  let ip = i(vdp)
  meas dc vthn when in=icrit
  meas dc vthb when ib=icrit
  meas dc vthp when ip=icrit
  meas dc ioffn find in at=0
  meas dc ioffp find ip at=0
  echo "len_um = $len"
  echo "vthn_v = $&vthn"
  echo "vthb_v = $&vthb"
  echo "vthp_v = $&vthp"
  let ioffn_na = ioffn*1e9
  let ioffp_na = ioffp*1e9
  echo "ioffn_na = $&ioffn_na"
  echo "ioffp_na = $&ioffp_na"
end
.endc
.end
