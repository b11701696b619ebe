"""The QA checks that take any SKY130 library (GDS, LEF, SPICE, Liberty). They learn site, rows,
tracks, layers and tap pitch from their inputs and the kit's facts (pollen_audit.sky130), never from the
proving library's template."""
