import os

# every bench a test starts runs one ngspice process, so the workers of make test's JOBS are the
# whole count
os.environ["IWADCC_JOBS"] = "1"


# transistor benches first, the counter's three ratios ahead of all, so that the short tests
# fill the other workers instead of waiting behind them
def pytest_collection_modifyitems(items):
    def order(item):
        if item.originalname == "test_counter_counts_and_every_state_arrives":
            return 0
        return 1 if item.module.__name__.startswith("test_cells_") else 2

    items.sort(key=order)
