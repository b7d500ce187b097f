S3 transmission gate sweep of on-resistance and gate capacitance at mid-rail

.param length=0.13u
.param width=10u
.param dv=10m

* NMOS HALF
* Channel ends at mid-rail, 10 mV apart, body on vss.
vna na 0 {vdd/2+dv}
vnb nb 0 {vdd/2}
vng ngs 0 pwl(0 0 1n 0 1.1n {vdd})
rng ngs ng 50
xmn na ng nb 0 sg13_lv_nmos w={width} l={length} ng=1 as={width*0.34u} ad={width*0.34u} ps={2*(width+0.34u)} pd={2*(width+0.34u)}

* PMOS HALF
vpa pa 0 {vdd/2+dv}
vpb pb 0 {vdd/2}
vpg pgs 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rpg pgs pg 50
xmp pa pg pb vdd sg13_lv_pmos w={width} l={length} ng=1 as={width*0.34u} ad={width*0.34u} ps={2*(width+0.34u)} pd={2*(width+0.34u)}
vwell vdd 0 {vdd}

.option method=gear reltol=1e-4
.save i(vna) i(vpa) i(vng) i(vpg) v(vdd)

.control
set wr_singlescale
let lengths = vector(9)
let lengths[0] = 0.13e-6
let lengths[1] = 0.18e-6
let lengths[2] = 0.25e-6
let lengths[3] = 0.35e-6
let lengths[4] = 0.5e-6
let lengths[5] = 0.7e-6
let lengths[6] = 1.0e-6
let lengths[7] = 1.4e-6
let lengths[8] = 2.0e-6
let ratios = vector(4)
let ratios[0] = 0
let ratios[1] = 0.5
let ratios[2] = 1
let ratios[3] = 2
let rn_um = vector(9)
let rp_um = vector(9)
let cn_um = vector(9)
let cp_um = vector(9)
let best_product = 1e99
let best_index = -1
let n = 0
while n < 9
  let lnow = lengths[n]
  alterparam length = $&lnow
  reset
  tran 10p 6n
  meas tran qn integ i(vng) from=0.9n to=6n
  meas tran qp integ i(vpg) from=0.9n to=6n
  meas tran idn find i(vna) at=6n
  meas tran idp find i(vpa) at=6n
  meas tran supply find v(vdd) at=6n
  if (abs(idn) < 1e-15) or (abs(idp) < 1e-15) or (abs(qn) < 1e-18)
    echo "s3_sweep_error = 1"
    quit 1
  end
* Per micron of width: ohm*um and F/um
  let rn_um[n] = 10m/abs(idn)*10
  let rp_um[n] = 10m/abs(idp)*10
  let cn_um[n] = abs(qn)/supply/10
  let cp_um[n] = abs(qp)/supply/10
  let lnm = floor(lnow*1e9+0.5)
  let rnow = rn_um[n]
  let rpnow = rp_um[n]
  let cnow = cn_um[n]*1e15
  let cpnow = cp_um[n]*1e15
  echo "rn_ohm_um_l$&lnm = $&rnow"
  echo "rp_ohm_um_l$&lnm = $&rpnow"
  echo "cn_ff_um_l$&lnm = $&cnow"
  echo "cp_ff_um_l$&lnm = $&cpnow"
* Transmission gate with wp = ratio*wn: ron*cgate does not depend on wn
  let k = 0
  while k < 4
    let ratio = ratios[k]
    let gtg = 1/rn_um[n] + ratio/rp_um[n]
    let ctg = cn_um[n] + ratio*cp_um[n]
    let product_ps = ctg/gtg*1e12
    if k = 0
      echo "tau_ps_r00_l$&lnm = $&product_ps"
    end
    if k = 1
      echo "tau_ps_r05_l$&lnm = $&product_ps"
    end
    if k = 2
      echo "tau_ps_r10_l$&lnm = $&product_ps"
    end
    if k = 3
      echo "tau_ps_r20_l$&lnm = $&product_ps"
    end
    if product_ps < best_product
      let best_product = product_ps
      let best_index = n*10 + k
    end
    let k = k + 1
  end
  let n = n + 1
end
echo "tau_ps_best = $&best_product"
echo "best_point = $&best_index"
.endc
