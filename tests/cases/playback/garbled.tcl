note {Made-up broken sides for tests/playback.test, each a change to one side of the floor shape}
no_profile {side transistor without profile}
text_peak {side playback with {positive 3.2e-4x}}
not_a_number_peak {side playback with {negative NaN}}
no_zero_point {side transistor with {profile {main 300e-6 pieces {0.0 1.5e-15 2e-15 0.25e-15}
    points {{kind P sign + time 5e-12 value 300e-6} {kind H sign + time 18.75e-12 value 150e-6} {kind E sign + time 24.8e-12 value 3e-6}}}}}
peakless_lobe {side playback with {profile {main 300e-6 pieces {0.0 3.75e-15 0.0 0.0}
    points {{kind Z sign + time 0.0 value 0.0} {kind H sign + time 18.75e-12 value 150e-6} {kind E sign + time 24.8e-12 value 3e-6}}}}}
short_pieces {side playback with {profile {main 300e-6 pieces {0.0 0.75e-15 3e-15}
    points {{kind Z sign + time 0.0 value 0.0} {kind P sign + time 5e-12 value 300e-6} {kind E sign + time 24.8e-12 value 3e-6}}}}}
