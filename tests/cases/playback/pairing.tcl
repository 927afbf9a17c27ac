note {Made-up lobe lists for tests/playback.test, in s, A and C, each {transistor lobes playback lobes}}
nearest_first {
    {{sign + zero 0.0 next "" charge 2e-15 peak 300e-6 peak_time 5e-12 significant 1}}
    {{sign + zero 0.0 next 10e-12 charge 2e-15 peak 300e-6 peak_time 5e-12 significant 1}
     {sign - zero 10e-12 next 20e-12 charge -1e-15 peak -200e-6 peak_time 15e-12 significant 1}
     {sign + zero 20e-12 next "" charge 2e-15 peak 300e-6 peak_time 25e-12 significant 1}}
}
nearest_last {
    {{sign + zero 20e-12 next "" charge 2e-15 peak 300e-6 peak_time 25e-12 significant 1}}
    {{sign + zero 0.0 next 10e-12 charge 2e-15 peak 300e-6 peak_time 5e-12 significant 1}
     {sign - zero 10e-12 next 20e-12 charge -1e-15 peak -200e-6 peak_time 15e-12 significant 1}
     {sign + zero 20e-12 next "" charge 2e-15 peak 300e-6 peak_time 25e-12 significant 1}}
}
significant_later {
    {{sign + zero 0.0 next "" charge 2e-15 peak 300e-6 peak_time 5e-12 significant 1}}
    {{sign + zero 0.0 next 10e-12 charge 0.1e-15 peak 20e-6 peak_time 5e-12 significant 0}
     {sign - zero 10e-12 next 40e-12 charge -3e-15 peak -300e-6 peak_time 15e-12 significant 1}
     {sign + zero 40e-12 next "" charge 2e-15 peak 250e-6 peak_time 45e-12 significant 1}}
}
significant_earlier {
    {{sign + zero 0.0 next "" charge 2e-15 peak 300e-6 peak_time 5e-12 significant 1}}
    {{sign + zero 0.0 next 10e-12 charge 2e-15 peak 250e-6 peak_time 5e-12 significant 1}
     {sign - zero 10e-12 next 40e-12 charge -3e-15 peak -300e-6 peak_time 15e-12 significant 1}
     {sign + zero 40e-12 next "" charge 0.1e-15 peak 20e-6 peak_time 45e-12 significant 0}}
}
more_pairs {
    {{sign + zero 0.0 next 30e-12 charge 2e-15 peak 300e-6 peak_time 5e-12 significant 1}
     {sign - zero 30e-12 next "" charge -1e-15 peak -200e-6 peak_time 35e-12 significant 1}}
    {{sign - zero -2e-12 next 10e-12 charge -1e-15 peak -200e-6 peak_time 2e-12 significant 1}
     {sign + zero 10e-12 next 40e-12 charge 2e-15 peak 300e-6 peak_time 15e-12 significant 1}
     {sign - zero 40e-12 next "" charge -1e-15 peak -200e-6 peak_time 45e-12 significant 1}}
}
opposite_signs {
    {{sign + zero 0.0 next "" charge 2e-15 peak 300e-6 peak_time 5e-12 significant 1}}
    {{sign - zero 0.0 next "" charge -2e-15 peak -300e-6 peak_time 5e-12 significant 1}}
}
no_playback_lobes {
    {{sign + zero 0.0 next 30e-12 charge 2e-15 peak 300e-6 peak_time 5e-12 significant 1}
     {sign - zero 30e-12 next "" charge -1e-15 peak -200e-6 peak_time 35e-12 significant 1}}
    {}
}
