lipcaplessldo dc: output error over load from operating points
.include ../spice/ldo.spice
.include ../build/nodeset.inc
.param iload=0.1m

xldo vin vout vref en byp 0 ldo
vin vin 0 {vdd}
vref0 vref0 0 0.6
rref vref0 vref 10k
cref vref 0 2p
ren vin en 1k
vbyp byp0 0 0
rbyp byp0 byp 1k
iload vout 0 {iload}
cload vout 0 100p

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f dc.txt
foreach load 0.1m 1m 10m 20m
  alterparam iload=$load
  reset
  op
  wrdata dc.txt v(vout)
end
.endc
.end
