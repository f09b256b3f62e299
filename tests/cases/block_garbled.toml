[library]
cells = ["apt_dfsbp_1"
