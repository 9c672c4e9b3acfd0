* Divider ratio figure from input_v and tap_v (VOUT and FB_TAP in V), set by the deck
.control
if input_v le 0
  echo "VOUT sits at $&input_v V, so the divider has no ratio"
else
  let ratio = tap_v/input_v
  let ratio_error_pct = 100*(ratio/0.75 - 1)
  print ratio ratio_error_pct
end
.endc
