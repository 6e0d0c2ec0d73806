* final values from DC, so that a transient still drifting at the end of a segment reads as unsettled
dc iin -1u 1u 2u
let low = v(out)[0]
let high = v(out)[1]
let band = 0.01*abs(high - low)
set low = "$&low"
set high = "$&high"
set band = "$&band"
tran 10n 7u 0 10n
let rising = (time gt 1.001u)*(time lt 4u)
let falling = (time gt 4.001u)*(time lt 7u)
let outrise = rising*(abs(v(out) - $high) gt $band)
let outfall = falling*(abs(v(out) - $low) gt $band)
let settlerise = 1e6*(vecmax(outrise*time) - 1u)
let settlefall = 1e6*(vecmax(outfall*time) - 4u)
echo settle_rise_us = $&settlerise
echo settle_fall_us = $&settlefall
let settle = settlerise
if settlefall > settlerise
  let settle = settlefall
end
echo settle_us = $&settle