from benches.divider_post import main

if __name__ == "__main__":
    main(pattern="bias_case*.raw", cases=7, lv_cells=("bias",), npn_cells=("bias",))
