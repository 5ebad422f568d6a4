* check {{point}}: related {{related}} ns, constrained {{constrained}} ns
* Reference probe at {{reference_offset}} s, with the data far on the safe side
let s_k = 0
let s_ph = 0
let s_pl = {{estimate}}
let s_ref = 0
let s_off = {{reference_offset}}
{{reference_probe}}
{{echo}}
{{placement}}

* pass-fail at {{pass_fail}} s and pushout at {{pushout}} s, each less and plus {{margin}} s
let s_ph = 4
{{probes}}
echo "checked {{point}} ref=$&s_ref"
