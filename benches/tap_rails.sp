tap_rails: supply current of the double-height tie cell
* Any current between VDD and the two VSS rails means a short in the tie cell.
Vdd vdd 0 {vdd}
Xtap vdd 0 ixf_tap_dh
.control
op
let supply_na = -i(Vdd) * 1e9
echo "supply_na = $&supply_na"
.endc
.end
