navy_slice supply rejection, fast range
* ----------------------------------------------------------------------------
* psrr_fast.sp    supply rejection at 10 kHz, fast range
* ----------------------------------------------------------------------------

.include benches/dut.cir

Vdd      vdd      0  dc {vdd} ac 0
Vsensor  sensor   0  dc 0.6 ac 0
Vfast    fastsrc  0  {vdd}
Vmid     midsrc   0  0

.control
set num_threads=1
op
let supply = -i(vdd)

* signal gain, then supply gain, both at 10 kHz
alter vsensor acmag=1
ac lin 1 10k 10k
let signal = mag(v(hold))
alter vsensor acmag=0
alter vdd acmag=1
ac lin 1 10k 10k
let supply_gain = mag(v(hold))

* referred to the input: signal gain over supply gain
let psrr_db = 20 * log10(ac1.signal / supply_gain)
if op1.supply ge 8.9e-6
  echo "psrr_db = $&psrr_db"
else
  echo "error: supply current below 8.9 uA, bias not running"
end
.endc
.end
