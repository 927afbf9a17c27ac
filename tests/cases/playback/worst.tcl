note {Made-up playback edits for tests/playback.test, in s and A, with unequal and equal peak errors}
positive_larger {transistor {base floor} playback {base floor lobes {1 {peak 330e-6 shoulder 120e-6} 2 {peak -224e-6 shoulder -76e-6}}}}
negative_larger {transistor {base floor} playback {base floor lobes {1 {peak 324e-6 shoulder 126e-6} 2 {peak -230e-6 shoulder -70e-6}}}}
positive_lesser {transistor {base floor} playback {base floor lobes {1 {peak 324e-6 shoulder 126e-6}}}}
equal {transistor {base floor lobes {2 {peak -300e-6 shoulder -100e-6}}}
    playback {base floor lobes {1 {peak 330e-6 shoulder 120e-6} 2 {peak -330e-6 shoulder -70e-6}}}}
