note {Made-up invariant file of one cell for tests/playback_rows.test and the judged unseen points of its played rails, in s, A and C, each judgment given by its worst figure alone}
invariant {cell cell_x playback_cpu 0.8 events {
    cell_x/A/B1/rise {
        VPWR {pass 1 grid 9 least 6 most 6 mixed 0 failures {} broken {} own 0 shapes 5 kind arc}
        VGND {pass 1 grid 9 least 6 most 6 mixed 0 failures {} broken {} own 0 shapes 5 kind arc}
    }
    cell_x/A/B1/fall {
        VPWR {pass 0 grid 9 least 6 most 6 mixed 0 failures {{{1 1} {100 ps, 10 fF: zero point 0.5 ps off}}}
            broken {{zero point 0.5 ps off}} own 0 shapes 5 kind arc}
        VGND {pass 1 grid 9 least 6 most 6 mixed 0 failures {} broken {} own 0 shapes 5 kind arc}
    }
}}
points {
    cell_x/A/B1/rise {
        VPWR {
            {slew 14e-12 load 1.3e-15 judgment {pass 1 worst {name charge error 0.3e-15 bound 1e-15 ratio 0.3 transistor 9e-15 playback 9.3e-15}}}
            {slew 40e-12 load 7e-15 judgment {pass 1 worst {name {positive peak} error 6e-6 bound 20e-6 ratio 0.3 transistor 310e-6 playback 316e-6}}}
            {slew 95e-12 load 2.2e-15 judgment {pass 1 worst {name {lobe 1 zero time} error 0.4e-12 bound 2e-12 ratio 0.2 transistor -20e-12 playback -19.6e-12}}}
            {slew 230e-12 load 45e-15 judgment {pass 1 worst {name {negative peak} error -2e-6 bound 20e-6 ratio 0.1 transistor -80e-6 playback -82e-6}}}
            {slew 12e-12 load 3e-15 judgment {pass 1 worst {name {lobe 2 charge} error 0.5e-15 bound 1e-15 ratio 0.5 transistor 4e-15 playback 4.5e-15}}}
            {slew 610e-12 load 18e-15 judgment {pass 1 worst {name charge error -0.4e-15 bound 1e-15 ratio 0.4 transistor 12e-15 playback 11.6e-15}}}
        }
        VGND {
            {slew 14e-12 load 1.3e-15 judgment {pass 1 worst {name charge error -0.2e-15 bound 1e-15 ratio 0.2 transistor -6e-15 playback -6.2e-15}}}
            {slew 40e-12 load 7e-15 judgment {pass 0 worst {name {positive peak} error 24e-6 bound 20e-6 ratio 1.2 transistor 300e-6 playback 324e-6}}}
            {slew 95e-12 load 2.2e-15 judgment {pass 1 worst {name {lobe 1 zero time} error 1e-12 bound 2e-12 ratio 0.5 transistor -20e-12 playback -19e-12}}}
            {slew 230e-12 load 45e-15 judgment {pass 1 worst {name {negative peak} error -8e-6 bound 20e-6 ratio 0.4 transistor -150e-6 playback -158e-6}}}
            {slew 12e-12 load 3e-15 judgment {pass 0 worst {name {lobe 2 charge} error 1.3e-15 bound 1e-15 ratio 1.3 transistor 4e-15 playback 5.3e-15}}}
            {slew 610e-12 load 18e-15 judgment {pass 1 worst {name charge error 0.6e-15 bound 1e-15 ratio 0.6 transistor 11e-15 playback 11.6e-15}}}
        }
    }
    cell_x/A/B1/fall {
        VGND {
            {slew 20e-12 load 1.1e-15 judgment {pass 0 worst {name {lobe 1 peak time} error 4e-12 bound 2e-12 ratio 2.0 transistor 30e-12 playback 34e-12}}}
            {slew 300e-12 load 2e-15 error {rebuild: no permitted shape has lobe 2 (Z+ P+ H+ E+) of VGND at 3e-10 s, 2e-15 F}}
            {slew 55e-12 load 9e-15 judgment {pass 1 worst {name charge error 0.1e-15 bound 1e-15 ratio 0.1 transistor 5e-15 playback 5.1e-15}}}
            {slew 130e-12 load 1.6e-15 judgment {pass 1 worst {name {positive peak} error 4e-6 bound 20e-6 ratio 0.2 transistor 200e-6 playback 204e-6}}}
            {slew 870e-12 load 60e-15 judgment {pass 1 worst {name {lobe 2 charge} error 0.2e-15 bound 1e-15 ratio 0.2 transistor 3e-15 playback 3.2e-15}}}
            {slew 16e-12 load 25e-15 judgment {pass 1 worst {name {negative peak} error -3e-6 bound 20e-6 ratio 0.15 transistor -90e-6 playback -93e-6}}}
        }
    }
}
