* Leakage figures from pass_leak_ua and divider_ua, both positive when the circuit is right
.control
if divider_ua le 0
  echo "the divider draws no current, so the leak has no share"
else
  let leak_share_pct = 100*pass_leak_ua/divider_ua
  print pass_leak_ua divider_ua leak_share_pct
end
.endc
