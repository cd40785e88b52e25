* Rectifier core with its bias and averager load, for the loop and offset benches
.include cells/ddcc.spice
.include cells/rectifier.spice
.include cells/bias.spice
.include cells/averager.spice
.include benches/fixture.inc
.include benches/loaded.inc
