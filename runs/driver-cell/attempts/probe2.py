import sys, subprocess, re
d = sys.argv[1]; nodes = sys.argv[2].split(",")
s = open(d+"/run.sp").read()
add = "let vh = vsupply / 2\n"
for n in nodes:
    t = n.replace(".","_")
    add += f"meas tran mx_{t} max v({n}) from=$&t1 to=$&t2\nmeas tran mn_{t} min v({n}) from=$&t1 to=$&t2\nmeas tran av_{t} avg v({n}) from=$&t1 to=$&t2\nlet hi_{t} = v({n}) gt 0.66\nmeas tran du_{t} avg hi_{t} from=$&t1 to=$&t2\n"
s = s.replace("meas tran idd avg", add + "meas tran idd avg", 1)
open(d+"/probe.sp","w").write(s)
out = subprocess.run(["ngspice","-b","probe.sp"], cwd=d, capture_output=True, text=True).stdout
vals = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", out, re.M))
for n in nodes:
    t = n.replace(".","_")
    try: print(f"{n:12s} min {float(vals['mn_'+t]):7.3f} max {float(vals['mx_'+t]):7.3f} avg {float(vals['av_'+t]):7.3f} above0.66 {float(vals['du_'+t]):.2f}")
    except KeyError as e: print(n, "missing", e)
