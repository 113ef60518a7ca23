* ----------------------------------------------------------------------------
* char_psrr.cir    supply rejection at 1 kHz, 10 kHz and 100 kHz
* ----------------------------------------------------------------------------

.include benches/dut.cir

Vdd      vdd      0  dc {vdd} ac 0
Vsensor  sensor   0  dc 0.6 ac 0
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set num_threads=1
op
let supply = -i(vdd)

* signal gain, then supply gain, one point a decade
alter vsensor acmag=1
ac dec 1 1k 100k
let signal = mag(v(hold))
alter vsensor acmag=0
alter vdd acmag=1
ac dec 1 1k 100k
let supply_gain = mag(v(hold))

* referred to the input: signal gain over supply gain
let psrr_db = 20 * log10(ac1.signal / supply_gain)
let points  = length(psrr_db)
if points ne 3
  echo "error: $&points frequency points, 3 expected"
else
  let psrr_1k_db   = psrr_db[0]
  let psrr_10k_db  = psrr_db[1]
  let psrr_100k_db = psrr_db[2]
  if op1.supply ge supply_min
    echo "psrr_1k_db = $&psrr_1k_db"
    echo "psrr_10k_db = $&psrr_10k_db"
    echo "psrr_100k_db = $&psrr_100k_db"
  else
    echo "error: supply current below $&supply_min A, bias not running"
  end
end
.endc
