signoff sim -j 1 --out build/crossings/runs/gm.ff_cold crossings/salvo_crossings.toml gm --corner ff_cold --samples 0
