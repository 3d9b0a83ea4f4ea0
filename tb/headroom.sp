lipcaplessldo headroom: source-drain voltage of each input-stage device against its saturation voltage, 20 mA
.include ../spice/ldo.spice
.include ../build/nodeset.inc

xldo vin vout vref en byp 0 ldo
vin vin 0 {vdd}
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
iload vout 0 20m
cload vout 0 100p

.control
set num_threads=1
op
print v(vout) v(xldo.vg)
foreach device xmta xmtb xmf1 xmc1 xmf2 xmc2 xmpu xmpuc xmxp
  let vds = @n.xldo.xea.$device.nsg13_hv_pmos[vds]
  let vdss = @n.xldo.xea.$device.nsg13_hv_pmos[vdss]
  echo "{$device}_vsd = $&vds"
  echo "{$device}_vsdsat = $&vdss"
end
foreach device xmn1 xmn2 xmpd xmpdc xmxn
  let vds = @n.xldo.xea.$device.nsg13_hv_nmos[vds]
  let vdss = @n.xldo.xea.$device.nsg13_hv_nmos[vdss]
  echo "{$device}_vds = $&vds"
  echo "{$device}_vdsat = $&vdss"
end
.endc
.end
