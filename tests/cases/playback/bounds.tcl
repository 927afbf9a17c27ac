note {Made-up playback edits for tests/playback.test, in s, A and C, each figure just inside and just past its bound}
positive_percent_inside {transistor {base percent} playback {base percent lobes {1 {peak 1.0499e-3 shoulder 0.4501e-3}}}}
positive_percent_past {transistor {base percent} playback {base percent lobes {1 {peak 1.0501e-3 shoulder 0.4499e-3}}}}
positive_floor_inside {transistor {base floor} playback {base floor lobes {1 {peak 319.98e-6 shoulder 130.02e-6}}}}
positive_floor_past {transistor {base floor} playback {base floor lobes {1 {peak 320.02e-6 shoulder 129.98e-6}}}}
negative_percent_inside {transistor {base percent} playback {base percent lobes {2 {peak -0.8399e-3 shoulder -0.3601e-3}}}}
negative_percent_past {transistor {base percent} playback {base percent lobes {2 {peak -0.8401e-3 shoulder -0.3599e-3}}}}
negative_floor_inside {transistor {base floor} playback {base floor lobes {2 {peak -219.98e-6 shoulder -80.02e-6}}}}
negative_floor_past {transistor {base floor} playback {base floor lobes {2 {peak -220.02e-6 shoulder -79.98e-6}}}}
charge_percent_inside {transistor {base percent} playback {base percent tail {charge 1.799e-15}}}
charge_percent_past {transistor {base percent} playback {base percent tail {charge 1.801e-15}}}
charge_floor_inside {transistor {base floor} playback {base floor tail {charge 0.999e-15}}}
charge_floor_past {transistor {base floor} playback {base floor tail {charge 1.001e-15}}}
zero_percent_inside {transistor {base percent} playback {base percent lobes {3 {zero 104.99e-12}}}}
zero_percent_past {transistor {base percent} playback {base percent lobes {3 {zero 105.01e-12}}}}
zero_floor_inside {transistor {base floor} playback {base floor lobes {3 {zero 37.99e-12}}}}
zero_floor_past {transistor {base floor} playback {base floor lobes {3 {zero 38.01e-12}}}}
zero_floor_at {transistor {base floor} playback {base floor lobes {1 {zero 2e-12}}}}
peak_time_percent_inside {transistor {base percent} playback {base percent lobes {3 {peak_time 125.99e-12}}}}
peak_time_percent_past {transistor {base percent} playback {base percent lobes {3 {peak_time 126.01e-12}}}}
peak_time_floor_inside {transistor {base floor} playback {base floor lobes {3 {peak_time 40.99e-12}}}}
peak_time_floor_past {transistor {base floor} playback {base floor lobes {3 {peak_time 41.01e-12}}}}
lobe_charge_percent_inside {transistor {base percent} playback {base percent lobes {1 {shoulder 574.95e-6}} tail {charge -1.499e-15}}}
lobe_charge_percent_past {transistor {base percent} playback {base percent lobes {1 {shoulder 575.05e-6}} tail {charge -1.501e-15}}}
lobe_charge_floor_inside {transistor {base floor} playback {base floor lobes {1 {shoulder 249.9e-6}} tail {charge -0.999e-15}}}
lobe_charge_floor_past {transistor {base floor} playback {base floor lobes {1 {shoulder 250.1e-6}} tail {charge -1.001e-15}}}
