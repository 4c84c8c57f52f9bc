dervish-rx S-parameters in both gain ranges and mu per octave

.include circuits/lna_core.sp
.include circuits/lna.sp
.include circuits/coil.sp

.param flow=0

vsup vdd 0 {vdd}
iiref vdd iref dc 100u
vhi hi 0 {vdd}

vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
xdut in out vdd 0 0 iref hi lna flow={flow}

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* in band, 25 MHz steps so that 3.1, 4.0 and 4.9 GHz are grid points
* Each array's mean collector current comes from the sp run's own
* operating point.
set ranges = ( hi lo )
foreach step 1 2
  set range = $ranges[$step]
  if $step = 2
    alter vhi dc=0
  end
  sp lin 781 0.5e9 20e9
  write sp_{$range}.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
  let ic1 = 1e3*(@q.xdut.xcore.x196.qnpn13g2[ic] + @q.xdut.xcore.x197.qnpn13g2[ic] + @q.xdut.xcore.x198.qnpn13g2[ic] + @q.xdut.xcore.x199.qnpn13g2[ic] + @q.xdut.xcore.x200.qnpn13g2[ic] + @q.xdut.xcore.x201.qnpn13g2[ic] + @q.xdut.xcore.x202.qnpn13g2[ic] + @q.xdut.xcore.x203.qnpn13g2[ic] + @q.xdut.xcore.x204.qnpn13g2[ic] + @q.xdut.xcore.x205.qnpn13g2[ic] + @q.xdut.xcore.x206.qnpn13g2[ic] + @q.xdut.xcore.x207.qnpn13g2[ic] + @q.xdut.xcore.x208.qnpn13g2[ic] + @q.xdut.xcore.x209.qnpn13g2[ic] + @q.xdut.xcore.x210.qnpn13g2[ic] + @q.xdut.xcore.x211.qnpn13g2[ic] + @q.xdut.xcore.x212.qnpn13g2[ic] + @q.xdut.xcore.x213.qnpn13g2[ic] + @q.xdut.xcore.x214.qnpn13g2[ic] + @q.xdut.xcore.x215.qnpn13g2[ic])/20
  let ic3 = 1e3*(@q.xdut.xcore.x192.qnpn13g2[ic] + @q.xdut.xcore.x193.qnpn13g2[ic] + @q.xdut.xcore.x194.qnpn13g2[ic] + @q.xdut.xcore.x195.qnpn13g2[ic])/4
  let ic5 = 1e3*(@q.xdut.xcore.x217.qnpn13g2[ic] + @q.xdut.xcore.x218.qnpn13g2[ic] + @q.xdut.xcore.x219.qnpn13g2[ic] + @q.xdut.xcore.x220.qnpn13g2[ic])/4
  let ic7 = 1e3*@q.xdut.xcore.xbuf_xq7.qnpn13g2[ic]
  echo "ic_q1_{$range}_ma = $&ic1"
  echo "ic_q3_{$range}_ma = $&ic3"
  echo "ic_q5_{$range}_ma = $&ic5"
  echo "ic_q7_{$range}_ma = $&ic7"
end

* stability, one octave per run
* The octave coils keep the in-band DC resistance, so the collector
* currents printed for each octave must equal the in-band ones.
set highs = ( 1e9 2e9 4e9 8e9 16e9 20e9 )
foreach step 1 2
  set range = $ranges[$step]
  setplot const
  let octave = 1
  foreach low 0.5e9 1e9 2e9 4e9 8e9 16e9
    set high = $highs[$&octave]
    set index = "$&octave"
    alterparam flow=$low
    reset
    if $step = 2
      alter vhi dc=0
    end
    sp lin 41 $low $high
    write mu_{$range}_{$index}.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
    let ic1 = 1e3*(@q.xdut.xcore.x196.qnpn13g2[ic] + @q.xdut.xcore.x197.qnpn13g2[ic] + @q.xdut.xcore.x198.qnpn13g2[ic] + @q.xdut.xcore.x199.qnpn13g2[ic] + @q.xdut.xcore.x200.qnpn13g2[ic] + @q.xdut.xcore.x201.qnpn13g2[ic] + @q.xdut.xcore.x202.qnpn13g2[ic] + @q.xdut.xcore.x203.qnpn13g2[ic] + @q.xdut.xcore.x204.qnpn13g2[ic] + @q.xdut.xcore.x205.qnpn13g2[ic] + @q.xdut.xcore.x206.qnpn13g2[ic] + @q.xdut.xcore.x207.qnpn13g2[ic] + @q.xdut.xcore.x208.qnpn13g2[ic] + @q.xdut.xcore.x209.qnpn13g2[ic] + @q.xdut.xcore.x210.qnpn13g2[ic] + @q.xdut.xcore.x211.qnpn13g2[ic] + @q.xdut.xcore.x212.qnpn13g2[ic] + @q.xdut.xcore.x213.qnpn13g2[ic] + @q.xdut.xcore.x214.qnpn13g2[ic] + @q.xdut.xcore.x215.qnpn13g2[ic])/20
    let ic3 = 1e3*(@q.xdut.xcore.x192.qnpn13g2[ic] + @q.xdut.xcore.x193.qnpn13g2[ic] + @q.xdut.xcore.x194.qnpn13g2[ic] + @q.xdut.xcore.x195.qnpn13g2[ic])/4
    let ic5 = 1e3*(@q.xdut.xcore.x217.qnpn13g2[ic] + @q.xdut.xcore.x218.qnpn13g2[ic] + @q.xdut.xcore.x219.qnpn13g2[ic] + @q.xdut.xcore.x220.qnpn13g2[ic])/4
    let ic7 = 1e3*@q.xdut.xcore.xbuf_xq7.qnpn13g2[ic]
    echo "ic_q1_{$range}_oct{$index}_ma = $&ic1"
    echo "ic_q3_{$range}_oct{$index}_ma = $&ic3"
    echo "ic_q5_{$range}_oct{$index}_ma = $&ic5"
    echo "ic_q7_{$range}_oct{$index}_ma = $&ic7"
    setplot const
    let octave = octave + 1
  end
end
.endc
.end
