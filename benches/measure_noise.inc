* Output noise over the analysis band from the noise analysis' integrated plot, with vout_dc
* (VOUT at the operating point) set by the deck
.control
if abs($vout_dc - 1.2) gt 0.012
  echo "VOUT is $vout_dc V at the operating point, not within 12 mV of 1.2 V, so noise has no figure"
else
  setplot noise2
  let noise_uvrms = onoise_total * 1e6
  print noise_uvrms
end
.endc
