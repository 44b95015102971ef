# corners of the project's own front-end configuration, copied for the tests of the TIA sizing
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vtia = 1.2}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
params = {vtia = 1.14}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
params = {vtia = 1.26}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"
cap = "wcs"
params = {vtia = 1.14}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 3.0
temp = 85
params = {vtia = 1.14}

[[corner]]
name = "ss_cold_high"
process = "ss"
vdd = 3.6
temp = -40
params = {vtia = 1.26}

[[corner]]
name = "sf_hot_low"
process = "sf"
vdd = 3.0
temp = 85
params = {vtia = 1.14}

[[corner]]
name = "sf_cold_high"
process = "sf"
vdd = 3.6
temp = -40
params = {vtia = 1.26}

[[corner]]
name = "fs_hot_low"
process = "fs"
vdd = 3.0
temp = 85
params = {vtia = 1.14}

[[corner]]
name = "fs_cold_high"
process = "fs"
vdd = 3.6
temp = -40
params = {vtia = 1.26}

[[corner]]
name = "ff_cold_wcs"
process = "ff"
vdd = 3.6
temp = -40
res = "wcs"
cap = "wcs"
params = {vtia = 1.26}

[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 3.0
temp = 85
res = "bcs"
cap = "bcs"
params = {vtia = 1.14}
