*ng_script
* The deck provides the logic sources vt5 to vt0, vcal, vrel and vbyp and the string vd (VIN). The code found is
* left in the string code, with the regulator released at that code.

* SEARCH
* Soft-start discharged during the search, as in the chip's calibration.
alter vcal dc = $vd
alter vrel dc = 0
alter vbyp dc = 0
set code = 0
foreach b 5 4 3 2 1 0
  alter vt$b dc = $vd
  op
  if v(cmp) > $vd/2
    let next = $code + 2^$b
    set code = "$&next"
  else
    alter vt$b dc = 0
  end
end

* RELEASE AT THE CODE FOUND
alter vcal dc = 0
alter vrel dc = $vd
alter vbyp dc = $vd
