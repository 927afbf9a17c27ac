note {Made-up playback edits for tests/playback.test, in s, A and C, of lobes moved, changed, missing or below the significance}
shifted {transistor {base floor} playback {base floor lobes {
    1 {zero 2.5e-12 peak_time 7.5e-12 shoulder_time 17.5e-12 end 27.5e-12}
    2 {zero 27.5e-12 peak_time 30.5e-12 shoulder_time 33.5e-12 end 36.5e-12}
    3 {zero 38.5e-12 peak_time 41.5e-12 shoulder_time 44.5e-12 end 47.5e-12}}}}
opposite {transistor {base wide} playback {base wide lobes {1 {shoulder 270e-6} 2 {shoulder -220e-6}}}}
playback_own_small {transistor {base wide} playback {base wide lobes {3 {end 86e-12}}
    added {{zero 90e-12 peak_time 100e-12 peak -40e-6 shoulder_time 110e-12 shoulder -20e-6 end 120e-12}}}}
playback_own_large {transistor {base wide} playback {base wide lobes {3 {end 102e-12}}
    added {{zero 105e-12 peak_time 115e-12 peak -40e-6 shoulder_time 135e-12 shoulder -30e-6 end 155e-12}}}}
transistor_own_small {transistor {base leading} playback {base leading removed {1} tail {charge -0.6e-15}}}
transistor_own_large {transistor {base leading lobes {1 {peak -60e-6 shoulder -40e-6 end 40e-12}}}
    playback {base leading removed {1} tail {charge -1.2e-15}}}
playback_below {transistor {base twin} playback {base twin lobes {2 {peak -20e-6 shoulder -10e-6}} tail {charge -2.625e-15}}}
transistor_below {transistor {base twin lobes {2 {peak -20e-6 shoulder -10e-6}}} playback {base twin tail {charge 2.625e-15}}}
playback_below_small {transistor {base twin lobes {2 {peak -40e-6 shoulder -20e-6}}}
    playback {base twin lobes {2 {peak -20e-6 shoulder -10e-6}} tail {charge -0.25e-15}}}
both_below {transistor {base twin lobes {2 {peak -20e-6 shoulder -10e-6}}} playback {base twin lobes {2 {peak -25e-6 shoulder -12.5e-6}}}}
