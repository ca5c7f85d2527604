import subprocess, re, math
for v in ("ab","a"):
    for c in ("tt","slow_hot","fast_cold","ss_cold"):
        lp=open(f"log_loop_{c}_{v}.txt").read(); nz=open(f"log_noise_{c}_{v}.txt").read(); it=open(f"log_int_{c}_{v}.txt").read()
        ac=subprocess.run(["python3","post_ac.py",f"ac_{c}_{v}.txt"],capture_output=True,text=True).stdout.strip()
        tr=subprocess.run(["python3","post_tran.py",f"tran_{c}_{v}.txt"],capture_output=True,text=True).stdout.strip()
        n=re.findall(r"inoise_total = (\S+)",nz); hin=float(re.search(r"hin = (\S+)",nz).group(1)); hdd=float(re.search(r"hdd = (\S+)",nz).group(1))
        oa=re.search(r"v\(oa1\) = (\S+)",lp).group(1); err=("abort" in it) or ("rror" in lp+it+nz)
        n1,n2=float(n[0])*1e6,float(n[1])*1e6
        print(f"{v:2s} {c:9s} out {float(oa):.3f} | {ac.split('  ',1)[1]} | noise {n1:.2f} (quiet bias {n2:.2f}, added {math.sqrt(max(n1**2-n2**2,0)):.2f}) uV | psrr {20*math.log10(hin/hdd):.1f} dB | err {err}")
        print("    ", tr.split(': ',1)[1])
