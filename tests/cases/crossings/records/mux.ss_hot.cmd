signoff sim -j 1 --out build/crossings/runs/mux.ss_hot crossings/salvo_crossings.toml mux --corner ss_hot --samples 0
