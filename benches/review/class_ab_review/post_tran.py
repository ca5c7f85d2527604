import numpy as np, sys
Ts=1/2.816e6
for fn in sys.argv[1:]:
    d=np.loadtxt(fn)
    t=d[:,0]; cm=d[:,1]; isup=d[:,3]; o1=d[:,5]; o2=d[:,7]; i7=d[:,9]; i6=d[:,11]; g7=d[:,13]; a1=d[:,15]; i72=d[:,17]; i62=d[:,19]
    cm0=cm[0]
    m=t>2*Ts
    # time-weighted mean supply
    tt=t[m]; ii=isup[m]
    avg=np.trapezoid(ii,tt)/(tt[-1]-tt[0])
    print(f"{fn}: static cm {cm0*1e3:.1f} mV, cm range {cm[m].min()*1e3:.1f}..{cm[m].max()*1e3:.1f} mV, "
          f"cm dev from static {(cm[m]-cm0).min()*1e3:.1f}..{(cm[m]-cm0).max()*1e3:.1f} mV, supply avg {avg*1e6:.1f} uA (static {isup[0]*1e6:.1f}), "
          f"o1 {o1[m].min():.3f}..{o1[m].max():.3f}, o2 {o2[m].min():.3f}..{o2[m].max():.3f}, i7 {min(i7[m].min(),i72[m].min())*1e6:.1f}..{max(i7[m].max(),i72[m].max())*1e6:.1f} uA, "
          f"i6 {min(i6[m].min(),i62[m].min())*1e6:.1f}..{max(i6[m].max(),i62[m].max())*1e6:.1f} uA, g7 {g7[m].min():.3f}..{g7[m].max():.3f}, a1 {a1[m].min():.3f}..{a1[m].max():.3f}")
