import os, sys
for k,v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF"): print(k, v, file=sys.stderr)
print(open(os.environ["SIGNOFF_HEADER"]).read(), file=sys.stderr)
print(open(os.environ["SIGNOFF_NETLIST"]).read()[:3000], file=sys.stderr)
sys.exit(1)
