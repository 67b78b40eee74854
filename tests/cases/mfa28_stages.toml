# Stages of mfa28 as a designer floorplans the mirror adder: the carry stage, the sum stage
# and the two output inverters.
[solve]
stages = [
    ["MN0", "MN1", "MN2", "MN3", "MN4", "MP0", "MP1", "MP2", "MP3", "MP4"],
    ["MN5", "MN6", "MN7", "MN8", "MN9", "MN10", "MN11", "MP5", "MP6", "MP7", "MP8", "MP9", "MP10", "MP11"],
    ["MN12", "MP12", "MN13", "MP13"],
]
