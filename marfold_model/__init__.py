"""marfold's error and noise model, built from block simulations of its own netlists."""
