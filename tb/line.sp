lipcaplessldo line: output at 1.5 V input less output at 1.8 V, 20 mA
.include ../spice/ldo.spice
.include ../build/nodeset.inc

xldo vin vout vref en byp 0 ldo
vin vin 0 1.8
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
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f line.txt
foreach supply 1.8 1.5
  alter vin dc=$supply
  op
  let vin_set = $supply
  wrdata line.txt vin_set v(vout)
end
.endc
.end
