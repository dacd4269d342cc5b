* oppoint: node voltages, saturation margins and V_CE at one control voltage
.param vdd=3.3 vcin=1.0
vdda vdda 0 pwl(0 0 1n {vdd})
vddd vddd 0 pwl(0 0 1n {vdd})
vctl vctrl 0 {vcin}
xdut vctrl out vdda vddd 0 vco
cl out 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Devices that must stay saturated
set nmos = ( xm_vi.xm2 xm_vi.xc2 )
set nmos = ( $nmos xm_dis.xm2 xm_dis.xm3 xm_dis.xm4 xm_dis.xm5 xm_dis.xm7 xm_dis.xm8 xm_dis.xm9 xm_dis.xm10 )
set nmos = ( $nmos xm_dis.xc2 xm_dis.xc3 xm_dis.xc4 xm_dis.xc5 xm_dis.xc7 xm_dis.xc8 xm_dis.xc9 xm_dis.xc10 )
set nmos = ( $nmos xm_dis.xm6 xm_dis.xc6 )
set nmos = ( $nmos xcmp.xtp xcmp.xts xcmp.xtx xmd xmdb xbuf.xnt )
set nmos = ( $nmos xbias.xmcx xbias.xmg xbias.xmb1 xbias.xmb2 xbias.xmf1 xbias.xmf2 )
set pmos = ( xm_out.xm4 xm_outc.xc1 xm_out.xm2 xm_out.xm3 xm_out.xm5 xm_out.xm6 )
set pmos = ( $pmos xm_outc.xc2 xm_outc.xc3 xm_outc.xc4 xm_outc.xc5 xm_cp.xm2 xm_cp.xc2 )
set pmos = ( $pmos xbias.xpd xbias.xpn xbias.xpc xbias.xpe xbias.xpr1 xbias.xpr1b xbias.xpr2 xbias.xpr2b )

* Save the operating-point outputs of those devices
foreach device $nmos
  save @n.xdut.{$device}.nsg13_hv_nmos[vds] @n.xdut.{$device}.nsg13_hv_nmos[vdss]
end
foreach device $pmos
  save @n.xdut.{$device}.nsg13_hv_pmos[vds] @n.xdut.{$device}.nsg13_hv_pmos[vdss]
end
save @n.xdut.xm_vi.xm2.nsg13_hv_nmos[ids]

* Save the nodes and supply currents
save out vctrl vdda vddd i(vdda) i(vddd)
save xdut.ctim xdut.tap xdut.tail xdut.dump xdut.vlev1 xdut.vlev2 xdut.in_top
save xdut.vi xdut.cp xdut.nb xdut.gnc xdut.gpc xdut.gcv xdut.sa xdut.sb
save xdut.xcmp.pa xdut.xcmp.pb xdut.xcmp.pe xdut.xcmp.se xdut.xcmp.sx
save xdut.xbias.d1 xdut.xbias.d2 xdut.xbias.d3 xdut.xbias.cf xdut.xbias.e0

tran 20p 200n 0 20p

* Rename the saved vectors into wrdata columns
let idda = -i(vdda)
let iddd = -i(vddd)
let idd = idda + iddd
let ic = abs(@n.xdut.xm_vi.xm2.nsg13_hv_nmos[ids])
set columns = ( out vctrl vdda vddd idda iddd idd ic )
set columns = ( $columns xdut.ctim xdut.tap xdut.tail xdut.dump xdut.vlev1 xdut.vlev2 xdut.in_top )
set columns = ( $columns xdut.vi xdut.cp xdut.nb xdut.gnc xdut.gpc xdut.gcv xdut.xbias.e0 xdut.xbias.d3 )
foreach device $nmos
  let vds.{$device} = @n.xdut.{$device}.nsg13_hv_nmos[vds]
  let vdss.{$device} = @n.xdut.{$device}.nsg13_hv_nmos[vdss]
  set columns = ( $columns vds.{$device} vdss.{$device} )
end
foreach device $pmos
  let vds.{$device} = @n.xdut.{$device}.nsg13_hv_pmos[vds]
  let vdss.{$device} = @n.xdut.{$device}.nsg13_hv_pmos[vdss]
  set columns = ( $columns vds.{$device} vdss.{$device} )
end

* V_CE of every npn13G2
let vce_qa = v(xdut.ctim) - v(xdut.tail)
let vce_qb = v(xdut.dump) - v(xdut.tail)
let vce_p1 = v(xdut.xcmp.pa) - v(xdut.xcmp.pe)
let vce_p2 = v(xdut.xcmp.pb) - v(xdut.xcmp.pe)
let vce_s1 = v(xdut.sa) - v(xdut.xcmp.se)
let vce_s2 = v(xdut.sb) - v(xdut.xcmp.se)
let vce_s3 = v(xdut.sa) - v(xdut.xcmp.sx)
let vce_s4 = v(xdut.sb) - v(xdut.xcmp.sx)
let vce_b1 = v(xdut.xbias.d1)
let vce_b2 = v(xdut.xbias.d2) - v(xdut.xbias.d1)
let vce_b3 = v(xdut.xbias.d3) - v(xdut.xbias.d2)
let vce_bf = v(xdut.xbias.cf) - v(xdut.xbias.e0)
set columns = ( $columns vce_qa vce_qb vce_p1 vce_p2 vce_s1 vce_s2 vce_s3 vce_s4 )
set columns = ( $columns vce_b1 vce_b2 vce_b3 vce_bf )

wrdata oppoint.dat $columns
.endc
.end
