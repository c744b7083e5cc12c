# Sizes of the figures tests: four units of 6.75 um make Cs
array set ::size {
    cs_units 4
    unit_w 6.75
}
