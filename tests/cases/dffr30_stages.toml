# Stages of dffr30 as a designer floorplans a flip-flop: the clock inverters, the master latch
# with its input inverter, the slave latch and the output buffer.
[solve]
stages = [
    ["MN0", "MP0", "MN1", "MP1"],
    ["MN2", "MP2", "MN3", "MP3", "MN4", "MP4", "MN5", "MN6", "MP5", "MP6", "MN7", "MP7"],
    ["MN8", "MP8", "MN9", "MP9", "MN10", "MN11", "MP10", "MP11", "MN12", "MP12"],
    ["MN13", "MP13", "MN14", "MP14"],
]
