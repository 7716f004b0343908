# case

<!-- begin generated table readme -->
old
<!-- end generated table readme -->

after
