# ----------------------------------------------------------------------
# sizing  sizing core of the residue stage
# ----------------------------------------------------------------------


def sizing_errors():
    from arcsize import spec
    from arcsize.sim import batch, ngspice
    from arcsize.sizing import (clock, cmfb, comparator, feedback, gmid, noise, ota, settling,
                                stage, switch)
    return (batch.BatchError, ngspice.SimulationError, spec.SpecError, feedback.FeedbackError, gmid.TableError, noise.NoiseError,
            ota.SizingError, settling.SettlingError, stage.StageError, clock.ClockError,
            cmfb.CmfbError, switch.SwitchError, comparator.SizingError)
