"""twisq measurement package: raw-file reader, figures and the benches' post scripts."""
