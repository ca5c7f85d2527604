import numpy as np, sys
for fn in sys.argv[1:]:
    d = np.loadtxt(fn)
    f = d[:,0]; out = [fn]
    for name, (ir, ii) in (("dm", (1,2)), ("cm", (4,5))):
        T = d[:,ir] + 1j*d[:,ii]
        mag = np.abs(T); ph = np.unwrap(np.angle(T))*180/np.pi
        k = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
        dc = 20*np.log10(mag[0]/0.5) if name == "dm" else 20*np.log10(mag[0])
        if len(k) == 0:
            out.append(f"{name}: no crossing, |T(1Hz)|={mag[0]:.3g}"); continue
        k = k[0]
        x = (np.log(mag[k]) - 0)/(np.log(mag[k]) - np.log(mag[k+1]))
        fu = np.exp(np.log(f[k]) + x*(np.log(f[k+1]) - np.log(f[k])))
        phu = ph[k] + x*(ph[k+1]-ph[k])
        pm = 180 + phu if phu < 0 else phu  # T has 0 phase at DC for negative feedback here
        # phase at DC reference
        pm = 180 - abs(ph[0]-phu)
        out.append(f"{name}: |T(1Hz)| {20*np.log10(mag[0]):.1f} dB, gain(T/beta) {dc:.1f} dB, f_u {fu/1e6:.2f} MHz, PM {pm:.1f} deg")
    print("  ".join(out))
