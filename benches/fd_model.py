"""FLANDS fully differential real-number model: parameters from the fd block benches, then SNDR at -6 dBFS."""
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model
import model_parameters


def corner_parameters(folder, log=print):
    """The fd parameters at the bench's corner, written to model_parameters.txt in the folder."""
    return model.corner_parameters(folder, log, extract=model_parameters.extract_fd)


if __name__ == "__main__":
    model.main(corner_parameters)
