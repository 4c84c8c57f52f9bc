dervish-rx-hb S-parameters in both gain ranges and mu per octave

.include circuits/lna_hb_core.sp
.include circuits/lna_hb.sp
.include circuits/coil.sp

.param flow=0

vsup vdd 0 {vdd}
iiref vdd iref dc 100u
vhi hi 0 {vdd}

vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out 0 dc 0 ac 1 portnum 2 z0 50
xdut in out vdd 0 0 iref hi vdd lna_hb flow={flow}

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

* in band, 25 MHz steps so that 6.0, 8.0 and 9.7 GHz are grid points
* An op ahead of each sp gives each array's mean emitter current from its
* emitter coil, which has the same name on the schematic and on the
* extracted core. It is 1/beta above the collector current. Resistor
* currents read after an sp are small-signal values.
set ranges = ( hi lo )
foreach step 1 2
  set range = $ranges[$step]
  if $step = 2
    alter vhi dc=0
  end
  op
  let ie1 = 1e3*(@r.xdut.xle.rs[i] + @r.xdut.xle.rp[i])/12
  let ie3 = 1e3*(@r.xdut.xle3.rs[i] + @r.xdut.xle3.rp[i])/4
  let ie5 = 1e3*(@r.xdut.xle5.rs[i] + @r.xdut.xle5.rp[i])/4
  echo "ie_q1_{$range}_ma = $&ie1"
  echo "ie_q3_{$range}_ma = $&ie3"
  echo "ie_q5_{$range}_ma = $&ie5"
  sp lin 1181 0.5e9 30e9
  write sp_{$range}.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
end

* stability, one octave per run, the last one from 16 to 30 GHz
* The octave coils keep the in-band DC resistance, so the collector
* currents printed for each octave must equal the in-band ones.
set highs = ( 1e9 2e9 4e9 8e9 16e9 30e9 )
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
    op
    let ie1 = 1e3*@r.xdut.xle.rs[i]/12
    let ie3 = 1e3*@r.xdut.xle3.rs[i]/4
    let ie5 = 1e3*@r.xdut.xle5.rs[i]/4
    echo "ie_q1_{$range}_oct{$index}_ma = $&ie1"
    echo "ie_q3_{$range}_oct{$index}_ma = $&ie3"
    echo "ie_q5_{$range}_oct{$index}_ma = $&ie5"
    sp lin 41 $low $high
    write mu_{$range}_{$index}.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
    setplot const
    let octave = octave + 1
  end
end
.endc
.end
