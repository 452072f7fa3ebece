bias_startup: bias cell from a supply ramp
* The transient starts with every node at 0 V (uic), so the self-biased core
* must leave its zero-current state by its own start-up branch.

xbias ibo ibr vcmi vdda 0 bias
vdd vdda 0 pwl(0 0 1u {vdd})

* Loads: diode inputs of the op-amp and residue amplifier mirrors
xlo ibo ibo 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlr ibr ibr 0 0 sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
save @n.xlo.nsg13_lv_nmos[ids] v(vcmi) v(vdda)
tran 5n 10u uic

* Bands that a working cell enters at every corner and a dead one never does
let ibias = @n.xlo.nsg13_lv_nmos[ids]
let count = length(time)
let supply = v(vdda)[count - 1]
let vmid = v(vcmi) / supply
let outside = (ibias lt 6e-6) or (ibias gt 20e-6) or (vmid lt 0.1875) or (vmid gt 0.229)
let steps = vector(count)
let last_out = vecmax(outside * steps)
if last_out lt count - 1
  let settled = time[last_out + 1] * 1e6
  let final_ua = ibias[count - 1] * 1e6
  let final_vcmi = v(vcmi)[count - 1]
  echo "start_time_us = $&settled"
  echo "final_bias_ua = $&final_ua"
  echo "final_vcmi_v = $&final_vcmi"
else
  echo "bias cell out of its band at the end of the run"
end
.endc
.end
