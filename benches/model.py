#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    Fitted detector model against the extracted detector
# ------------------------------------------------------------------------------
import os
import resource
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "benches"))
from detector_bench import PS, figure, main  # noqa: E402

try:
    import model_fit  # noqa: E402
    import model_sim  # noqa: E402
    from measure.inl import inl_counts, inl_profile, transitions  # noqa: E402
except ImportError as error:
    sys.exit(f"model: {error}")


# first half width of the extracted detector's threshold search about the model's threshold
SEARCH_REACH = 0.4 * PS


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(bench):
    # block runs and fit
    start = child_seconds()
    path = bench.folder / "params.txt"
    params = model_fit.fit_parameters(bench, path)
    print(f"# block runs and fit: {child_seconds() - start:.1f} s of CPU", flush=True)
    model_fit.print_parameters(params)

    # model threshold, then the extracted detector's by the threshold bench's search
    # The search starts about the model's threshold and widens when the two differ by
    # more than SEARCH_REACH, so it costs five runs where they agree.
    model = model_sim.threshold(path, bench.folder / "model_threshold")
    figure("threshold_model_ps", model)
    extracted = bench.threshold(center=model * PS, reach=SEARCH_REACH).value / PS
    figure("threshold_extracted_ps", extracted)
    figure("threshold_error_ps", model - extracted)

    results = model_sim.sweep(path, bench.folder / "model_sweep")
    skews = [skew for skew, _, _, _ in results]
    codes = [code for _, code, _, _ in results]
    errors = [error for _, _, _, error in results]
    figure("inl_counts", inl_counts(skews, codes, errors))

    # tables for the datasheet's curves
    with open(bench.folder / "sweep.csv", "w") as table:
        table.write("skew_ps,code,pol,err\n")
        for skew, code, pol, error in results:
            table.write(f"{skew:g},{code},{pol},{error}\n")
    with open(bench.folder / "inl.csv", "w") as table:
        table.write("transition_ps,code,inl_counts\n")
        steps = dict(transitions(skews, codes, errors))
        for code, inl in inl_profile(skews, codes, errors):
            table.write(f"{steps[code]:g},{code},{inl:.4f}\n")


if __name__ == "__main__":
    main("model", measure)
