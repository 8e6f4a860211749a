# Drop every subcircuit call whose terminals are all one net
# A dummy with its collector, base, emitter and substrate (or drain, gate,
# source and body, or both ends and body) on one net carries no current into
# the rest of the circuit, while the simulator still solves its inner nodes.
# The terminals are the fields before the model name, which is the last field
# without "=" after the instance name.
/^[Xx]/ {
  last = 1
  for (i = 2; i <= NF; i++) {
    if (index($i, "=") > 0) break
    last = i
  }
  if (last > 3) {
    shorted = 1
    for (i = 3; i < last; i++) if ($i != $2) shorted = 0
    if (shorted) next
  }
}
{ print }
