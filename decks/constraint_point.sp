* point {{point}}: related {{related}} ns, constrained {{constrained}} ns
* Reference probe at {{reference_offset}} s, with the data far on the safe side
let s_k = 0
let s_ph = 0
let s_st = 0
let s_pl = {{estimate}}
let s_ref = 0
let s_off = {{reference_offset}}
{{reference_probe}}
{{reference_echo}}
let s_refmet = s_met
if (s_pf and s_po) eq 0
  let s_st = 3
end
{{placement}}

* brackets: s_lo fails and s_hi passes pass-fail; s_plo fails and s_phi
* passes pushout, with the delay ratio or excursion margin s_plm and s_phm
let s_g = {{guess}}
let s_gap = {{gap}}
if s_gap lt 0
  let s_gap = 0
end
let s_lo = s_g - {{half_width}}
let s_hi = s_g + {{half_width}}
if s_lo lt {{lowest_offset}}
  let s_lo = {{lowest_offset}}
end
if s_hi le s_lo
  let s_hi = s_lo + {{half_width}}
end
let s_step = {{step}}
let s_lok = 0
let s_hik = 0
let s_wid1 = 0
let s_wid2 = 0
let s_n1 = 0
let s_n2 = 0
let s_lim1 = 0
let s_lim2 = 0
let s_w1 = 0
let s_w2 = 0
let s_plk = 0
let s_phk = 0
let s_plo = 0
let s_phi = 0
let s_plm = 0
let s_phm = 0
let s_plv = 0
let s_side = 0
let s_pstep = s_gap + {{pushout_step}}
if s_hi ge {{reference_offset}}
  let s_hi = {{reference_offset}}
end
let s_same = 0
{{known}}
if s_hik and s_lok
  let s_w1 = s_hi - s_lo
  let s_lim1 = ceil(ln(s_w1 / {{resolution}}) / ln(2) - 1e-9) + 4
end
let s_ph = 1
if s_st ne 0
  let s_ph = 3
end

* phase 1 bisects pass-fail, phase 2 closes pushout, phase 3 ends
while s_ph lt 3
  let s_go = 0
  if s_ph eq 1
    if s_hik and s_lok
      if (s_hi - s_lo) le {{resolution}}
        let s_ph = 2
      end
    end
  end
  if s_ph eq 2
    if s_phk eq 0
      if (s_plo + s_pstep) ge {{reference_offset}}
        let s_phi = {{reference_offset}}
        let s_phk = 1
        let s_phm = s_refmet
      end
    end
    if s_phk
      if s_w2 eq 0
        let s_w2 = s_phi - s_plo
        let s_lim2 = s_wid2 + ceil(ln(s_w2 / {{resolution}}) / ln(2) - 1e-9) + 4
      end
      if (s_phi - s_plo) le {{resolution}}
        let s_ph = 3
      end
    end
  end
  if s_ph lt 3
    let s_go = 1
  end
  if s_go

    * next offset: widen the side that has not flipped, bisect pass-fail,
    * then a secant on pushout kept off the bracket's ends, which bisects
    * once the secant has kept one end twice
    if s_ph eq 1
      if s_hik eq 0
        let s_off = s_hi
      else
        if s_lok eq 0
          let s_off = s_lo
        else
          let s_off = (s_lo + s_hi) / 2
        end
      end
    else
      if s_phk eq 0
        let s_off = s_plo + s_pstep
        let s_pstep = 2 * s_pstep
        let s_wid2 = s_wid2 + 1
      else
        let s_ww = s_phi - s_plo
        let s_off = (s_plo + s_phi) / 2
        if s_same ge 2
          let s_same = 0
        else
          if s_plv
            let s_off = s_plo + s_ww * s_plm / (s_plm - s_phm)
            let s_edge = {{secant_margin}}
            if s_edge gt (0.1 * s_ww)
              let s_edge = 0.1 * s_ww
            end
            if s_off lt (s_plo + s_edge)
              let s_off = s_plo + s_edge
            end
            if s_off gt (s_phi - s_edge)
              let s_off = s_phi - s_edge
            end
          end
        end
      end
    end

{{probe}}
    let s_k = s_k + 1
{{echo}}

    * both brackets learn from every probe
    if s_pf
      if (s_hik eq 0) or (s_off lt s_hi)
        let s_hi = s_off
        let s_hik = 1
      end
    else
      if (s_lok eq 0) or (s_off gt s_lo)
        let s_lo = s_off
        let s_lok = 1
      end
    end
    if s_po
      if (s_phk eq 0) or (s_off lt s_phi)
        let s_phi = s_off
        let s_phk = 1
        let s_phm = s_met
      end
    else
      if (s_plk eq 0) or (s_off gt s_plo)
        let s_plo = s_off
        let s_plk = 1
        let s_plm = s_met
        let s_plv = s_pf
      end
    end

    * widening, count limits and the Illinois halving of a stale end
    if s_ph eq 1
      let s_n1 = s_n1 + 1
      if (s_pf eq 0) and (s_hik eq 0)
        let s_hi = s_off + s_step
        let s_step = 2 * s_step
        let s_wid1 = s_wid1 + 1
        if s_hi ge {{reference_offset}}
          let s_hi = {{reference_offset}}
          let s_hik = 1
        end
      end
      if s_pf and (s_lok eq 0) and (s_off eq s_lo)
        if s_off le {{lowest_offset}}
          let s_st = 2
          let s_ph = 3
        else
          let s_lo = s_off - s_step
          if s_lo lt {{lowest_offset}}
            let s_lo = {{lowest_offset}}
          end
          let s_step = 2 * s_step
          let s_wid1 = s_wid1 + 1
        end
      end
      if s_hik and s_lok
        if s_w1 eq 0
          let s_w1 = s_hi - s_lo
          let s_lim1 = s_wid1 + ceil(ln(s_w1 / {{resolution}}) / ln(2) - 1e-9) + 4
        end
      end
      if s_wid1 gt {{widening_limit}}
        let s_st = 2
        let s_ph = 3
      end
      if s_lim1 gt 0
        if s_n1 gt s_lim1
          let s_st = 1
          let s_ph = 3
        end
      end
    else
      let s_n2 = s_n2 + 1
      if s_po
        if s_side gt 0
          let s_same = s_same + 1
        else
          let s_same = 1
        end
        let s_side = 1
      else
        if s_side lt 0
          let s_same = s_same + 1
        else
          let s_same = 1
        end
        let s_side = -1
      end
      if s_phk
        if s_w2 eq 0
          let s_w2 = s_phi - s_plo
          let s_lim2 = s_wid2 + ceil(ln(s_w2 / {{resolution}}) / ln(2) - 1e-9) + 4
        end
      end
      if s_wid2 gt {{widening_limit}}
        let s_st = 2
        let s_ph = 3
      end
      if s_lim2 gt 0
        if s_n2 gt s_lim2
          let s_st = 1
          let s_ph = 3
        end
      end
    end
  end

  * a runaway loop ends as a count-limit status
  if s_k gt 80
    let s_st = 1
    let s_ph = 3
  end
end
echo "search {{point}} st=$&s_st pf=$&s_hi po=$&s_phi lo=$&s_lo plo=$&s_plo ref=$&s_ref n1=$&s_n1 n2=$&s_n2 wid1=$&s_wid1 wid2=$&s_wid2 w1=$&s_w1 w2=$&s_w2"
let s_pfr{{point}} = s_hi
let s_por{{point}} = s_phi
