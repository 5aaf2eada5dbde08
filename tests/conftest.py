# transistor benches first, the counter's 384 start states ahead of all, so that the
# short tests fill the other workers instead of waiting behind them
def pytest_collection_modifyitems(items):
    def order(item):
        if item.name == "test_counter_counts_and_every_state_arrives":
            return 0
        return 1 if item.module.__name__.startswith("test_cells_") else 2

    items.sort(key=order)
