* ----------------------------------------------------------------------------
* char_cmrr.cir    common-mode rejection at 100 Hz, OUT held still
* ----------------------------------------------------------------------------

.include benches/dut.cir

Vdd      vdd      0  {vdd}
Vsensor  sensor   0  dc 0.6 ac 1
Vfast    fastsrc  0  {vdd*range}
Vmid     midsrc   0  {vdd*mid}

.control
set num_threads=1
op
let supply = -i(vdd)

* REF moves by 4/3 of INP, so the ideal OUT does not move while the input
* common mode moves by 1 V. The differential input that the amplifier then
* needs is its common-mode error, and the 1 kOhm of REF does not enter.
alter vref acmag=1.333333333333
ac lin 1 100 100
let vcm     = mag(v(inp))
let vdiff   = mag(v(inp) - v(xdut.fb))
let cmrr_db = 20 * log10(vcm / vdiff)
let out_uv  = mag(v(out)) * 1e6

if op1.supply ge supply_min
  echo "cmrr_db = $&cmrr_db"
  echo "cmrr_out_uv = $&out_uv"
else
  echo "error: supply current below $&supply_min A, bias not running"
end
.endc
