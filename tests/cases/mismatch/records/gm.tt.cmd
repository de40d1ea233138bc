signoff sim -j 2 --out build/mismatch/runs/gm.tt signoff/salvo.toml gm --corner tt --samples 10
