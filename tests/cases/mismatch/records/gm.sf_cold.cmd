signoff sim -j 2 --out build/mismatch/runs/gm.sf_cold signoff/salvo.toml gm --corner sf_cold --samples 10
