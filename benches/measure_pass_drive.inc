* Drive of the pass stage from an operating point: drain_current (A, from the drain into the held node),
* source, gate and drain (V), all set by the deck. drive_ma is printed only at 0.4 V of drop, with the gate
* no lower than the 0.35 V that the amplifier is held to, and with current leaving the drain.
.control
let drop = source - drain
if abs(drop - 0.4) gt 1m
  echo "the drain sits $&drop V below VIN, not 0.4 V: no drive figure"
else
  if gate lt 0.349
    echo "the gate sits at $&gate V, below the 0.35 V the amplifier is held to: no drive figure"
  else
    if drain_current le 0
      echo "no current leaves the drain into the held node: no drive figure"
    else
      let drive_ma = 1e3*drain_current
      print drive_ma
    end
  end
end
.endc
