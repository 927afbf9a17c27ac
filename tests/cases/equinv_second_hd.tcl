# The tt second-pass fits of the hd pair at the sizes of nand4_1, copied
# from build/devices/tt/second/nfet_01v8_w0.65_l0.15.fit and
# pfet_01v8_hvt_w1_l0.15.fit as make devices wrote them at commit 161daee,
# with only the keys that the integrator reads. The reduced-ngspice tests
# run before the build, so they take the fits from here.

namespace eval equinv_second_hd {
    variable fits {
        nfet_01v8_w0.65_l0.15 {
            device nfet_01v8 polarity n w 0.65 l 0.15 vdd 1.8
            vth0 0.7793725350661845 b 3.903334698431e-5 alpha 1.076465213824941
            kv 0.5480063949940507 lambda 0.46247385716879025
            cg 1.2584318514247863 cgd 0.24632452926367518 cj 0.1493819497446154
        }
        pfet_01v8_hvt_w1_l0.15 {
            device pfet_01v8_hvt polarity p w 1.0 l 0.15 vdd 1.8
            vth0 0.8890339626464913 b 1.1933056883460425e-5 alpha 1.596434954931284
            kv 0.6859956460698994 lambda 0.5906743382910514
            cg 1.0018221781916665 cgd 0.07471896738072223 cj 0.18045923085588886
        }
    }
}
