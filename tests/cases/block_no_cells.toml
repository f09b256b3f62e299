# a configuration with no cell list
[library]
layout = "build/gds/{cell}.gds"
