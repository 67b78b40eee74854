# Stages of sdffr40 as a designer floorplans a scan flip-flop: the clock inverters, the scan
# mux, the master latch, the slave latch and the two outputs.
[solve]
stages = [
    ["MN0", "MP0", "MN1", "MP1"],
    ["MN16", "MP16", "MN17", "MN18", "MN19", "MN20", "MP17", "MP18", "MP19", "MP20"],
    ["MN3", "MP3", "MN4", "MP4", "MN5", "MN6", "MP5", "MP6", "MN7", "MP7"],
    ["MN8", "MP8", "MN9", "MP9", "MN10", "MN11", "MP10", "MP11", "MN12", "MP12"],
    ["MN13", "MP13", "MN14", "MP14", "MN15", "MP15"],
]
