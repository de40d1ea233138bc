signoff sim -j 1 --out build/crossings/runs/mux.ff_cold crossings/salvo_crossings.toml mux --corner ff_cold --samples 0
