dervish-rx-hb S-parameters and mu per octave through the package leads

.include circuits/lna_hb_core.sp
.include circuits/lna_hb.sp
.include circuits/coil.sp

.param flow=0
.param lvdd=1n rvdd=0.1 lvss=0.2n rvss=0.05 lvss_rf=0.05n rvss_rf=0.02

* package leads from the board to the pads
* A zero lead is kept as 1 fH so that the sweeps can reach it.
vsup board_vdd 0 {vdd}
rlead_vdd board_vdd vdd_lead {rvdd}
llead_vdd vdd_lead vdd {max(lvdd, 1e-15)}
rlead_vss 0 vss_lead {rvss}
llead_vss vss_lead vss {max(lvss, 1e-15)}
rlead_vss_rf 0 vss_rf_lead {rvss_rf}
llead_vss_rf vss_rf_lead vss_rf {max(lvss_rf, 1e-15)}

* IREF and HI come from the board supply
iiref board_vdd iref dc 100u
vhi hi 0 {vdd}

* input on the board, output on the chip's ground next to the mixer
vport1 in 0 dc 0 ac 1 portnum 1 z0 50
vport2 out vss dc 0 ac 1 portnum 2 z0 50
xdut in out vdd vss vss_rf iref hi vdd lna_hb flow={flow}

.control
set num_threads=1
set filetype=ascii
set strict_errorhandling

set ranges = ( hi lo )
foreach step 1 2
  set range = $ranges[$step]
  if $step = 2
    alter vhi dc=0
  end
  sp lin 1181 0.5e9 30e9
  write sp_{$range}.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
end

* stability, one octave per run, the last one from 16 to 30 GHz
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
    sp lin 41 $low $high
    write mu_{$range}_{$index}.raw frequency s_1_1 s_1_2 s_2_1 s_2_2
    setplot const
    let octave = octave + 1
  end
end
.endc
.end
