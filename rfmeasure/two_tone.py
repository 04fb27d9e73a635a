# Input intercept of the transistor LNA from two tones

from rfmeasure import parser, report, run, run_folder
from rfmeasure.model import measure_tones


def measure():
    options = parser("Third-order intercept at 0.9 GHz from tones.txt at two drive levels")
    options.add_argument("--step", type=float, required=True, help="time step of the data, s")
    options.add_argument("--settle", type=float, required=True, help="window start, s")
    options.add_argument("--length", type=float, required=True, help="window length, s")
    args = options.parse_args()
    folder = run_folder(args.dir)
    report(measure_tones(folder / "tones.txt", args.step, args.settle, args.length))


if __name__ == "__main__":
    run(measure)
