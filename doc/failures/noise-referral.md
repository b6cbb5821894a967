# Noise referred by the frequency-dependent gain

The first noise estimate at tt read 2419 fC. The post script integrated the
input-referred density (inoise_spectrum), which is the output density divided
by the front end's gain at each frequency. Above the front end's bandwidth the
gain falls, so the input-referred density rises with frequency and the window
weighting no longer bounds it.

The charge that the integrator collects is the output current, so the script
now weights the current density at the summing node and divides by the
front end's low-frequency current gain (1/16 at code 0). A test with a
rolled-off gain keeps it so. Run: `signoff sim signoff/pipscint.toml noise
--corner tt`.
