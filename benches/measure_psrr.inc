* Supply rejection at 100 kHz from the AC vector v(VOUT) for 1 V of supply, with vout_dc
* (VOUT at the operating point) set by the deck
.control
if abs($vout_dc - 1.2) gt 0.012
  echo "VOUT is $vout_dc V at the operating point, not within 12 mV of 1.2 V, so PSRR has no figure"
else
  meas ac supply_gain_db find vdb(VOUT) at=100k
  let psrr_db = -supply_gain_db
  print psrr_db
end
.endc
