gm1 DAC steps, bias cell alone

* supply and reference
vdd vdd 0 {vdd}
.include benches/reference.inc

* pd held low, codes through 1 kOhm
vpd pd_drive 0 0
rpd pd_drive pd 1k
vc0 code0_drive 0 0
vc1 code1_drive 0 0
vc2 code2_drive 0 0
vc3 code3_drive 0 0
vc4 code4_drive 0 0
rc0 code0_drive code0 1k
rc1 code1_drive code1 1k
rc2 code2_drive code2 1k
rc3 code3_drive code3 1k
rc4 code4_drive code4 1k

xbias vdd 0 iref pd code0 code1 code2 code3 code4 pdb nbias ncas tail1 tail2 tail3 bias

* TA tail at its operating point, follower tails likewise
vtail1 tail1 0 0.45
vtail2 tail2 0 0.45
vtail3 tail3 0 0.45

.control
set num_threads=1
op
set vsup = "$&v(vdd)"

* every code in turn; the smallest and largest step are kept as we go
set code = 0
repeat 32
  set rest = $code
  foreach bit 0 1 2 3 4
    let level = $vsup*($rest - 2*floor($rest/2))
    alter vc$bit dc = $&level
    let half = floor($rest/2)
    set rest = "$&half"
  end
  op
  let current = -1e6*i(vtail1)
  if $code = 0
    set first = "$&current"
    set smallest = 1e9
    set largest = -1e9
  else
    let step = current - $previous
    if step < $smallest
      set smallest = "$&step"
    end
    if step > $largest
      set largest = "$&step"
    end
  end
  set previous = "$&current"
  let next = $code + 1
  set code = "$&next"
end

* The worst step is the one farthest from the mean step, so that a short
* step and a long one are judged alike.
let span = $previous - $first
let mean = span/31
let least = $smallest/mean
let most = $largest/mean
let worst = most
if 1 - least > most - 1
  let worst = least
end
echo "tail1_c0_ua = $first"
echo "tail1_c31_ua = $previous"
echo "tail_span_ua = $&span"
echo "least_step_ratio = $&least"
echo "largest_step_ratio = $&most"
echo "worst_step_ratio = $&worst"
.endc
.end
