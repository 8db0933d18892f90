bigfet unit drive and leakage versus channel length

.param unit_nm=130
xunit drain gate 0 0 sg13_lv_nmos w=60u l={unit_nm*1n} ng=12
vdrain drain 0 {vdd}
vgate gate 0 0

.control
foreach tag 130 150 180 200 250 300
  alterparam unit_nm = $tag
  reset

  * leakage at the corner supply
  op
  let current = -i(vdrain)*1e6
  echo "ioff_l{$tag}_ua = $&current"
  destroy all

  * gate held 20 mV up by the bleed
  alter vgate 0.02
  op
  let current = -i(vdrain)*1e6
  echo "ioff20mv_l{$tag}_ua = $&current"
  destroy all

  * hbm drive
  alter vgate 2.25
  alter vdrain 2.25
  op
  let current = -i(vdrain)*1e3
  echo "ion_l{$tag}_ma = $&current"
  destroy all

  * tlp drive
  alter vgate 2.05
  alter vdrain 2.05
  op
  let current = -i(vdrain)*1e3
  echo "itlp_l{$tag}_ma = $&current"
  destroy all
end
.endc

.end
