baseline: SHAPER_OUT operating point for 0 to 5 nA of DC dark current at 3 pF, servo settled, noise off
.param cdet=3p idark=0 tcoll=100n shot_noise=0 noise_current=1n noise_step=10n noise_resistor=0
.param code=12 vth=2.5 mon_en=0
.include benches/detector.spice
.include spice/rowcharge.spice
.include benches/board.spice
vevent event 0 0
vtest test_drive 0 1.65
xdut vdd 0 in test iref trim4 trim3 trim2 trim1 trim0 vth hit mon_en mon rowcharge
.control
set num_threads=1
foreach dark 0 1n 2n 3n 4n 5n
  alterparam idark = $dark
  reset
  op
  echo "level $dark $&v(xdut.shaper_out) $&v(xdut.csa_out)" >> baseline_levels.txt
  destroy all
end
.endc
.end
