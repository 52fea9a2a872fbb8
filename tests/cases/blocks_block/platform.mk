export CORNERS                = ss_n40C_0v45 tt_027C_0v50
