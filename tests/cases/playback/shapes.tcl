note {Made-up rail currents for tests/playback.test, in s and A, not from any run}
percent {
    window {start -50e-12 lead 20e-12 stop 1170e-12}
    lobes {
        {zero 0.0 peak_time 20e-12 peak 1e-3 shoulder_time 40e-12 shoulder 0.5e-3 end 60e-12}
        {zero 60e-12 peak_time 70e-12 peak -0.8e-3 shoulder_time 80e-12 shoulder -0.4e-3 end 90e-12}
        {zero 100e-12 peak_time 120e-12 peak 0.6e-3 shoulder_time 140e-12 shoulder 0.3e-3 end 160e-12}
    }
}
floor {
    window {start -50e-12 lead 20e-12 stop 1055e-12}
    lobes {
        {zero 0.0 peak_time 5e-12 peak 300e-6 shoulder_time 15e-12 shoulder 150e-6 end 25e-12}
        {zero 25e-12 peak_time 28e-12 peak -200e-6 shoulder_time 31e-12 shoulder -100e-6 end 34e-12}
        {zero 36e-12 peak_time 39e-12 peak 150e-6 shoulder_time 42e-12 shoulder 75e-6 end 45e-12}
    }
}
wide {
    window {start -50e-12 lead 20e-12 stop 1090e-12}
    lobes {
        {zero 0.0 peak_time 5e-12 peak 300e-6 shoulder_time 15e-12 shoulder 150e-6 end 25e-12}
        {zero 25e-12 peak_time 30e-12 peak -250e-6 shoulder_time 40e-12 shoulder -100e-6 end 50e-12}
        {zero 55e-12 peak_time 60e-12 peak 150e-6 shoulder_time 65e-12 shoulder 75e-6 end 70e-12}
    }
}
leading {
    window {start -50e-12 lead 20e-12 stop 1130e-12}
    lobes {
        {zero 0.0 peak_time 10e-12 peak -40e-6 shoulder_time 20e-12 shoulder -20e-6 end 30e-12}
        {zero 40e-12 peak_time 45e-12 peak 300e-6 shoulder_time 55e-12 shoulder 150e-6 end 65e-12}
        {zero 65e-12 peak_time 70e-12 peak -250e-6 shoulder_time 80e-12 shoulder -100e-6 end 90e-12}
        {zero 95e-12 peak_time 100e-12 peak 150e-6 shoulder_time 105e-12 shoulder 75e-6 end 110e-12}
    }
}
twin {
    window {start -50e-12 lead 20e-12 stop 1115e-12}
    lobes {
        {zero 0.0 peak_time 5e-12 peak 300e-6 shoulder_time 15e-12 shoulder 150e-6 end 25e-12}
        {zero 25e-12 peak_time 30e-12 peak -250e-6 shoulder_time 40e-12 shoulder -100e-6 end 50e-12}
        {zero 55e-12 peak_time 60e-12 peak 150e-6 shoulder_time 65e-12 shoulder 75e-6 end 70e-12}
        {zero 70e-12 peak_time 75e-12 peak -250e-6 shoulder_time 85e-12 shoulder -100e-6 end 95e-12}
    }
}
