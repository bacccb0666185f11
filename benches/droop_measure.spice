* Droop measurement: worst C_NS change over 2 us, in top-node LSB from lsb_top_value

.control
save ns_p1 ns_n1 ns_p2 ns_n2 ns_p3 ns_n3 ns_p4 ns_n4
tran 1n 2010n 0 5n

* change from 10 ns to 2010 ns in each lane
* Every measure starts at a sentinel, so a missed event is caught below.
let missed = 0
let worst = 0
foreach lane 1 2 3 4
  let vns = v(ns_p$lane) - v(ns_n$lane)
  let start = 1e9
  let stop = 1e9
  meas tran start find vns at=10n
  meas tran stop find vns at=2010n
  if (start gt 1e8) or (stop gt 1e8)
    let missed = missed + 1
  end
  let change = abs(stop - start)
  if change gt worst
    let worst = change
  end
end
if missed gt 0
  echo "droop: a measure found no event"
  quit 1
end

* in LSB at the top node
let droop_lsb = worst / $lsb_top_value
print droop_lsb
.endc
