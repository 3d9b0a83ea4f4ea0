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
let vsd = @n.xldo.xea.xmta.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmta.nsg13_hv_pmos[vdss]
echo "xmta_vsd = $&vsd"
echo "xmta_vsdsat = $&vsdsat"
let vsd = @n.xldo.xea.xmtb.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmtb.nsg13_hv_pmos[vdss]
echo "xmtb_vsd = $&vsd"
echo "xmtb_vsdsat = $&vsdsat"
let vsd = @n.xldo.xea.xmf1.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmf1.nsg13_hv_pmos[vdss]
echo "xmf1_vsd = $&vsd"
echo "xmf1_vsdsat = $&vsdsat"
let vsd = @n.xldo.xea.xmc1.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmc1.nsg13_hv_pmos[vdss]
echo "xmc1_vsd = $&vsd"
echo "xmc1_vsdsat = $&vsdsat"
let vsd = @n.xldo.xea.xmf2.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmf2.nsg13_hv_pmos[vdss]
echo "xmf2_vsd = $&vsd"
echo "xmf2_vsdsat = $&vsdsat"
let vsd = @n.xldo.xea.xmc2.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmc2.nsg13_hv_pmos[vdss]
echo "xmc2_vsd = $&vsd"
echo "xmc2_vsdsat = $&vsdsat"
let vsd = @n.xldo.xea.xmpu.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmpu.nsg13_hv_pmos[vdss]
echo "xmpu_vsd = $&vsd"
echo "xmpu_vsdsat = $&vsdsat"
let vsd = @n.xldo.xea.xmpuc.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmpuc.nsg13_hv_pmos[vdss]
echo "xmpuc_vsd = $&vsd"
echo "xmpuc_vsdsat = $&vsdsat"
let vsd = @n.xldo.xea.xmxp.nsg13_hv_pmos[vds]
let vsdsat = @n.xldo.xea.xmxp.nsg13_hv_pmos[vdss]
echo "xmxp_vsd = $&vsd"
echo "xmxp_vsdsat = $&vsdsat"
let vds = @n.xldo.xea.xmn1.nsg13_hv_nmos[vds]
let vdsat = @n.xldo.xea.xmn1.nsg13_hv_nmos[vdss]
echo "xmn1_vds = $&vds"
echo "xmn1_vdsat = $&vdsat"
let vds = @n.xldo.xea.xmn2.nsg13_hv_nmos[vds]
let vdsat = @n.xldo.xea.xmn2.nsg13_hv_nmos[vdss]
echo "xmn2_vds = $&vds"
echo "xmn2_vdsat = $&vdsat"
let vds = @n.xldo.xea.xmpd.nsg13_hv_nmos[vds]
let vdsat = @n.xldo.xea.xmpd.nsg13_hv_nmos[vdss]
echo "xmpd_vds = $&vds"
echo "xmpd_vdsat = $&vdsat"
let vds = @n.xldo.xea.xmpdc.nsg13_hv_nmos[vds]
let vdsat = @n.xldo.xea.xmpdc.nsg13_hv_nmos[vdss]
echo "xmpdc_vds = $&vds"
echo "xmpdc_vdsat = $&vdsat"
let vds = @n.xldo.xea.xmxn.nsg13_hv_nmos[vds]
let vdsat = @n.xldo.xea.xmxn.nsg13_hv_nmos[vdss]
echo "xmxn_vds = $&vds"
echo "xmxn_vdsat = $&vdsat"
.endc
.end
