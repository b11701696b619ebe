"""The proving library's flow (pollen_sc): template, stick converter, in-cell router, schematics,
sign-off, characterization, views, margins, the routed block and the targets table."""
