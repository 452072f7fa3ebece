* ladder_taps: every tap of the ladder at the operating point

* References through the same 5 Ohm as in the whole-converter benches. The ladder's current
* drops about 1 mV across each, so the span is about 0.44 % short.
.param reference_ohm = 5
VREFP vrefp_s 0 0.85
VREFN vrefn_s 0 0.35
RREFP vrefp_s vrefp {reference_ohm}
RREFN vrefn_s vrefn {reference_ohm}
Xladder vrefp vrefn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 ladder

.control
op
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let value = v(n$tap)
  echo tap_$tap = $&value
end
.endc

.end
