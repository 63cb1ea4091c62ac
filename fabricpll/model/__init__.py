"""Phase-domain model of the loop: fit to the block benches, linear loop, per-cycle simulator."""

from fabricpll.model.fit import BandLaw, Fit, ModelError, fit_from_bench, measure, nominal

__all__ = ["BandLaw", "Fit", "ModelError", "fit_from_bench", "measure", "nominal"]
