# Relative agreement for tests


def check_ratio(name, measured, expected, tolerance, measured_label="measured", expected_label="expected"):
    """Fail unless measured lies within a relative tolerance of expected, and print both."""
    error = measured / expected - 1
    print(f"{name}: {measured_label} {measured:.5g}, {expected_label} {expected:.5g}, {100 * error:+.2f} % "
          f"(tolerance {100 * tolerance:g} %)")
    if not abs(error) <= tolerance:
        raise AssertionError(f"{name}: {measured_label} {measured:.5g} is {100 * error:+.2f} % from the "
                             f"{expected_label} figure {expected:.5g}, past {100 * tolerance:g} %")


def check_range(name, ratio, low, high):
    """Fail unless a ratio lies between low and high, and print it."""
    print(f"{name}: ratio {ratio:.4f} (allowed {low:g} to {high:g})")
    if not low <= ratio <= high:
        raise AssertionError(f"{name}: ratio {ratio:.4f} is outside {low:g} to {high:g}")
