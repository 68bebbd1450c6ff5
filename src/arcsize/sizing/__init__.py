# ----------------------------------------------------------------------
# sizing  sizing core of the residue stage
# ----------------------------------------------------------------------


def sizing_errors():
    from arcsize import spec
    from arcsize.sizing import feedback, gmid, noise, ota, settling, stage
    return (spec.SpecError, feedback.FeedbackError, gmid.TableError, noise.NoiseError,
            ota.SizingError, settling.SettlingError, stage.StageError)
