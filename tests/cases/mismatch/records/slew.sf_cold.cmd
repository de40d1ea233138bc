signoff sim -j 2 --out build/mismatch/runs/slew.sf_cold crossings/salvo_mismatch.toml slew --corner sf_cold
