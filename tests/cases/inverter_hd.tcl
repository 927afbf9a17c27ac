# The tt first-pass fits of the hd reference pair, nfet_01v8 at 0.65 um and
# pfet_01v8_hvt at 1.0 um, rounded to four digits. Those fits carry no cgd
# yet, so each is given 0.25 fF/um here, a value chosen for these tests.

namespace eval inverter_hd {
    variable n {
        device nfet_01v8 polarity n w 0.65 l 0.15 vdd 1.8
        vth0 0.7794 b 4.059e-5 alpha 1.200 kv 0.5480 lambda 0.4625
        cg 1.258 cgd 0.25 cj 0.3957
    }
    variable p {
        device pfet_01v8_hvt polarity p w 1.0 l 0.15 vdd 1.8
        vth0 0.8890 b 1.205e-5 alpha 1.429 kv 0.6860 lambda 0.5907
        cg 1.002 cgd 0.25 cj 0.2552
    }
}
