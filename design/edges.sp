* Alrivo load step from 0.1 to 5 mA against edge time and load-side capacitance, active
* ==================================================================================================
* edges.sp    Undershoot for load edges faster than 1 us
* ==================================================================================================
.param tedge=1u cload=1p

* --------------------------------------------------------------------------------------------------
* Sources
* --------------------------------------------------------------------------------------------------
vin    vin    0      {vdd}
ven    enx    0      {vdd}
ren    enx    en     10k
vmode  modex  0      {vdd}
rmode  modex  mode   10k
vref   vrefx  0      1.0
rref   vrefx  vref   20k
* The load is a current sink that needs about 0.1 V, as a real one does, so that no operating
* point or start of a run can hold VOUT below VSS.
vload  lset   0      pwl(0 100u 10u 100u {10u + tedge} 5m)
bload  vout   0      i = v(lset)*(1 - exp(-max(v(vout), 0)/25m))
cload  vout   0      {cload}

* --------------------------------------------------------------------------------------------------
* Regulator
* --------------------------------------------------------------------------------------------------
.include ../netlist/alrivo_ldo.spice
xdut   vin    vout   0      vref   en     mode          alrivo_ldo

.nodeset v(vout)=1.2 v(xdut.vrefi)=1.0 v(xdut.vrefs)=1.0 v(xdut.rst)=0 v(xdut.xuvlo.dly)={vdd}
+ v(xdut.xuvlo.uvh)=0 v(xdut.xuvlo.parkb)={vdd} v(xdut.xuvlo.park)=0 v(xdut.xuvlo.rl)=0

.control
set noaskquit

* --------------------------------------------------------------------------------------------------
* Cases
* --------------------------------------------------------------------------------------------------
* Edge time alone, then the load-side capacitance at the two faster edges. 1 pF stands for none.
set cases = ( e1u_c0 e300n_c0 e100n_c0 e300n_c100p e300n_c300p e300n_c1n e100n_c300p e100n_c1n e100n_c3n e100n_c10n )
compose edges values 1u 300n 100n 300n 300n 300n 100n 100n 100n 100n
compose caps  values 1p 1p   1p   100p 300p 1n   300p 1n   3n   10n
let ncase = length(edges)
let k = 0
while k < ncase
  let kk = k + 1
  set idx = "$&kk"
  set case = $cases[$idx]
  let e = edges[k]
  let c = caps[k]
  alterparam tedge = $&e
  alterparam cload = $&c
  reset
  save v(vout)
  tran 5n 30u
  meas tran vbefore find v(vout) at=10u
  meas tran vmin min v(vout) from=10u to=30u
  let undershoot = 1e3*(vbefore - vmin)
  echo "undershoot_{$case}_mv = $&undershoot"
  let k = k + 1
end
.endc
.end
