signoff sim -j 1 --out build/crossings/runs/gm.ss_hot crossings/salvo_crossings.toml gm --corner ss_hot --samples 0
